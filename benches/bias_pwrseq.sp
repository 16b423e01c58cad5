bp_bias iovdd current after vdd loss and during iovdd ramps
xdut iovdd iovss vdd vss en bias bp_bias

* First case: enabled, then vdd and en fall together at 20 us
vio iovdd 0 pwl(0 {vddio} 1 {vddio})
vcore vdd 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
ven en 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
vioss iovss 0 0
vcoress vss 0 0

* One consumer's unit gate, drain held at 1.2 V
xunit drain bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vdrain drain 0 1.2

* Supply levels of the corner, for the later cases' sources
vlevel_io level_io 0 {vddio}
vlevel_core level_core 0 {vdd}

* Marker whose corners are breakpoints, to shorten the steps where a figure is read
vmark mark 0 pwl(0 0 1 0)
rmark mark 0 1meg

.option itl1=1000
.option klu

.control
* Lose vdd while enabled, read 1 us later, with marker corners every 20 ns from the fall to the reading
* The corners hold the steps at 2 to 8 ns after the fall, and 100 ns steps serve the 20 us before it. With
* 20 ns steps throughout, step noise raised the ss reading from 1.9 nA to 7.7 nA.
* The run ends 10 ns past the read window, because the average fails when the last step falls just short of it.
set marks = ( 0 0 )
let mark = 19.99u
while mark < 21.02u
  set marks = ( $marks $&mark 0 )
  let mark = mark + 20n
end
alter @vmark[pwl] = [ $marks ]
tran 2n 21.02u 0 100n
meas tran on_unit find i(vdrain) at=19.9u > meas.log
meas tran loss_avg avg i(vio) from=20.96u to=21.01u > meas.log
let loss_ua = abs(loss_avg) * 1e6
echo "iovdd_ua = $&loss_ua"
if abs(on_unit) < 40e-6
  echo "Error: the core was not running before vdd fell"
end
let rail = v(level_io)[0]
set rail_v = $&rail

* Lose vdd slowly while enabled: vdd and en fall together from 20 us to 120 us, read 1 us later
* Keep the 20 ns step limit of term_pwrseq's slow fall, where 200 ns steps stopped ngspice on a time step too
* small at the detector's trip in some falls on the resistive netlist of bp_term.
let core = v(level_core)[0]
set core_v = $&core
alter @vmark[pwl] = [ 0 0 120.95u 0 121u 0 121.01u 0 1 0 ]
alter @vcore[pwl] = [ 0 $core_v 20u $core_v 120u 0 ]
alter @ven[pwl] = [ 0 $core_v 20u $core_v 120u 0 ]
tran 2n 121.02u 0 20n
meas tran slow_on_unit find i(vdrain) at=19.9u > meas.log
meas tran slow_loss_avg avg i(vio) from=120.96u to=121.01u > meas.log
let slow_loss_ua = abs(slow_loss_avg) * 1e6
echo "iovdd_ua = $&slow_loss_ua"
if abs(slow_on_unit) < 40e-6
  echo "Error: the core was not running before vdd fell slowly"
end

* Ramp iovdd in 10 ns with vdd and en at 0, read 1 us after it arrives
alter @vmark[pwl] = [ 0 0 1 0 ]
alter @vcore[pwl] = [ 0 0 1 0 ]
alter @ven[pwl] = [ 0 0 1 0 ]
alter @vio[pwl] = [ 0 0 100n 0 110n $rail_v ]
tran 1n 1.11u 0 2n
meas tran fast_avg avg i(vio) from=1.06u to=1.11u > meas.log
let fast_ua = abs(fast_avg) * 1e6
echo "iovdd_ua = $&fast_ua"

* Ramp iovdd in 1 ms, read across its middle and 1 us after it arrives
alter @vio[pwl] = [ 0 0 1u 0 1.001m $rail_v ]
tran 1u 1.002m 0 5u
meas tran slow_mid avg i(vio) from=0.45m to=0.55m > meas.log
meas tran slow_avg avg i(vio) from=1.0015m to=1.002m > meas.log
let mid_ua = abs(slow_mid) * 1e6
let slow_ua = abs(slow_avg) * 1e6
echo "iovdd_ua = $&mid_ua"
echo "iovdd_ua = $&slow_ua"
.endc
.end
