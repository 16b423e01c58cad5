bp_term resistance between the pads with en high
xdut iovdd iovss vdd vss padp padn en bias bp_term
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
ven en 0 {vdd}
vbias bias 0 0.9

* pads 0.1 V apart around 1.2 V
vp padp 0 1.25
vn padn 0 1.15

.control
op
let r_all = 0.1 / abs(i(vp))
echo "r_ohm = $&r_all"
.endc
.end
