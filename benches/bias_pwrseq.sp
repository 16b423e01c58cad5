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

* Supply level of the corner, for the later cases' sources
vlevel_io level_io 0 {vddio}

.option itl1=1000

.control
* Lose vdd while enabled, read 1 us later
tran 2n 21.01u 0 5n
meas tran on_unit find i(vdrain) at=19.9u > meas.log
meas tran loss_avg avg i(vio) from=20.96u to=21.01u > meas.log
let loss_ua = abs(loss_avg) * 1e6
echo "iovdd_ua = $&loss_ua"
if abs(on_unit) < 40e-6
  echo "Error: the core was not running before vdd fell"
end
let rail = v(level_io)[0]
set rail_v = $&rail

* Ramp iovdd in 10 ns with vdd and en at 0, read 1 us after it arrives
alter @vcore[pwl] = [ 0 0 1 0 ]
alter @ven[pwl] = [ 0 0 1 0 ]
alter @vio[pwl] = [ 0 0 100n 0 110n $rail_v ]
tran 1n 1.11u 0 2n
meas tran fast_avg avg i(vio) from=1.06u to=1.11u > meas.log
let fast_ua = abs(fast_avg) * 1e6
echo "iovdd_ua = $&fast_ua"

* Ramp iovdd in 1 ms, read across its middle and 1 us after it arrives
alter @vio[pwl] = [ 0 0 1u 0 1.001m $rail_v ]
tran 20n 1.002m 0 200n
meas tran slow_mid avg i(vio) from=0.45m to=0.55m > meas.log
meas tran slow_avg avg i(vio) from=1.0015m to=1.002m > meas.log
let mid_ua = abs(slow_mid) * 1e6
let slow_ua = abs(slow_avg) * 1e6
echo "iovdd_ua = $&mid_ua"
echo "iovdd_ua = $&slow_ua"
.endc
.end
