bp_bias supply currents with en low
xdut iovdd iovss vdd vss en bias bp_bias

* Supplies, enable low
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
ven en 0 0

* One consumer's unit gate, drain held at 1.2 V
xunit drain bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vdrain drain 0 1.2

.option klu

.control
op
let iovdd_ua = abs(i(vio)) * 1e6
let vdd_ua = abs(i(vcore)) * 1e6
echo "iovdd_ua = $&iovdd_ua"
echo "vdd_ua = $&vdd_ua"

* Line voltage and unit current, which must be at iovss and zero
let line_mv = v(bias) * 1e3
let unit_ua = abs(i(vdrain)) * 1e6
echo "line_mv = $&line_mv"
echo "unit_ua = $&unit_ua"
.endc
.end
