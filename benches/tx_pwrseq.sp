bp_lvds_tx iovdd current after vdd loss and during iovdd ramps, bp_bias in the fixture
xbias iovdd_bias iovss vdd_bias vss en_bias bias bp_bias
xdut iovdd iovss vdd vss padp padn c2p en bias bp_lvds_tx

* Bias cell on supplies and an enable of its own
* The line stays live after vdd falls, so that only the driver's own cut can stop its tails. Off with vdd, the
* bias cell would pull the line to iovss and stop them whatever the driver did.
viobias iovdd_bias 0 pwl(0 {vddio} 1 {vddio})
vcorebias vdd_bias 0 pwl(0 {vdd} 1 {vdd})
venbias en_bias 0 pwl(0 {vdd} 1 {vdd})
vioss iovss 0 0
vcoress vss 0 0

* First case: enabled, then vdd, en and c2p fall together at 2 us
vio iovdd 0 pwl(0 {vddio} 1 {vddio})
vcore vdd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
ven en 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vdata c2p 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)

* Load through a probe
vprobep padp loadp 0
rload loadp padn 100

* Supply levels of the corner, for the later cases' sources
vlevel_io level_io 0 {vddio}
vlevel_core level_core 0 {vdd}

* Marker whose corners are breakpoints, to shorten the steps where a figure is read
vmark mark 0 pwl(0 0 1 0)
rmark mark 0 1meg

* Default solver without rshunt
* With the bias cell's extracted netlist, KLU failed the first operating point at tt and ss. With rshunt of
* 1e13 ohm, the 1 ms ramp stopped on a time step too small at 164 to 195 us at tt, in the bias cell's pnp array
* and core, with both solvers and both integration methods, and none of the settings with rshunt that were
* tried ran with the extracted bias cell.
.option sparse

.control
* Find every operating point by a transient with the supplies ramped in 2 us, run for 5 us as in tx_share
optran 0 0 0 2n 5u 2u

* Lose vdd while enabled, read 1 us later, with marker corners every 20 ns from the fall to the reading
set marks = ( 0 0 )
let mark = 1.99u
while mark < 3.02u
  set marks = ( $marks $&mark 0 )
  let mark = mark + 20n
end
alter @vmark[pwl] = [ $marks ]
tran 2n 3.02u 0 100n
meas tran on_load find i(vprobep) at=1.9u > meas.log
meas tran loss_avg avg i(vio) from=2.96u to=3.01u > meas.log
meas tran loss_load find i(vprobep) at=3.01u > meas.log
let loss_ua = abs(loss_avg) * 1e6
echo "iovdd_ua = $&loss_ua"
if abs(on_load) < 2e-3
  echo "Error: the driver was not running before vdd fell"
end
if abs(loss_load) > 1e-6
  echo "Error: the driver still drove its load after vdd fell"
end
let rail = v(level_io)[0]
set rail_v = $&rail

* Lose vdd slowly while enabled: vdd and en fall together from 2 us to 102 us with c2p low, read 1 us later
* A driver left on after the fall shows in the iovdd reading, so that the row reads the figure.
* Keep the 10 ns step limit. With the extracted bias cell in the fixture, the fall stopped on a time step too
* small as the detector tripped, at ss with 200 ns steps and at tt with 20 ns steps and with Gear's method.
let core = v(level_core)[0]
set core_v = $&core
alter @vmark[pwl] = [ 0 0 102.95u 0 103u 0 103.01u 0 1 0 ]
alter @vcore[pwl] = [ 0 $core_v 2u $core_v 102u 0 ]
alter @ven[pwl] = [ 0 $core_v 2u $core_v 102u 0 ]
alter @vdata[pwl] = [ 0 0 1 0 ]
tran 2n 103.02u 0 10n
meas tran slow_on_load find i(vprobep) at=1.9u > meas.log
meas tran slow_loss_avg avg i(vio) from=102.96u to=103.01u > meas.log
let slow_loss_ua = abs(slow_loss_avg) * 1e6
echo "iovdd_ua = $&slow_loss_ua"
if abs(slow_on_load) < 2e-3
  echo "Error: the driver was not running before vdd fell slowly"
end

* Ramp iovdd in 10 ns with vdd, en and c2p at 0, read 1 us after it arrives
* The bias cell's iovdd ramps with the driver's and its vdd and en stay at 0, as in a ring that powers up
* before its core, so the line sits at iovss.
alter @vmark[pwl] = [ 0 0 1 0 ]
alter @vcore[pwl] = [ 0 0 1 0 ]
alter @ven[pwl] = [ 0 0 1 0 ]
alter @vdata[pwl] = [ 0 0 1 0 ]
alter @vcorebias[pwl] = [ 0 0 1 0 ]
alter @venbias[pwl] = [ 0 0 1 0 ]
alter @vio[pwl] = [ 0 0 100n 0 110n $rail_v ]
alter @viobias[pwl] = [ 0 0 100n 0 110n $rail_v ]
tran 1n 1.11u 0 2n
meas tran fast_avg avg i(vio) from=1.06u to=1.11u > meas.log
let fast_ua = abs(fast_avg) * 1e6
echo "iovdd_ua = $&fast_ua"

* Ramp iovdd in 1 ms, read across its middle and 1 us after it arrives
* Integrate this ramp by Gear's method, because with the trapezoidal rule it stopped on a time step too small at
* 193 us at tt with the bias cell's extracted netlist.
option method=gear
alter @vio[pwl] = [ 0 0 1u 0 1.001m $rail_v ]
alter @viobias[pwl] = [ 0 0 1u 0 1.001m $rail_v ]
tran 1u 1.002m 0 5u
meas tran slow_mid avg i(vio) from=0.45m to=0.55m > meas.log
meas tran slow_avg avg i(vio) from=1.0015m to=1.002m > meas.log
let mid_ua = abs(slow_mid) * 1e6
let slow_ua = abs(slow_avg) * 1e6
echo "iovdd_ua = $&mid_ua"
echo "iovdd_ua = $&slow_ua"
.endc
.end
