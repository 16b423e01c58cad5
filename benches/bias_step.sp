bp_bias loop recovery after a charge step on the amplifier output
xdut iovdd iovss vdd vss en bias bp_bias

* Supplies, enable at 1 us
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
ven en 0 pwl(0 0 1u 0 1.01u {vdd})

* One consumer's unit gate, drain held at 1.2 V
xunit drain bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vdrain drain 0 1.2

* 1 uA for 200 ns into the amplifier output at 20 us
ikick 0 xdut.amp pulse(0 1u 20u 1n 1n 0.2u 1)

.control
tran 1n 30u 0 2n
let unit = -i(vdrain)
meas tran settled avg unit from=18u to=19.9u > meas.log
meas tran peak max unit from=20u to=30u > meas.log
meas tran lowest min unit from=20.3u to=30u > meas.log
meas tran final avg unit from=29u to=30u > meas.log

* Rise during the step, dip under the settled current after it, and the shift at the end
let step_pct = (peak / settled - 1) * 100
let dip_pct = (1 - lowest / settled) * 100
let shift_pct = (final / settled - 1) * 100
echo "step_pct = $&step_pct"
echo "dip_pct = $&dip_pct"
echo "shift_pct = $&shift_pct"
.endc
.end
