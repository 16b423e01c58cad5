bp_kit_row figures of every cell beside the kit pad cells and fillers, each on its own bias port
* Written by bondpitch.bench.arrays from cells/library.toml; do not edit, run make decks
xdut iovdd iovss vdd vss iopad1_p2c iopad1_pad term1_padp term1_padn term1_en term1_bias iopad2_p2c iopad2_pad term2_padp term2_padn term2_en term2_bias term3_padp term3_padn term3_en term3_bias iopad3_p2c iopad3_pad bias1_en bias1_bias iopad4_p2c iopad4_pad bias2_en bias2_bias bias3_en bias3_bias iopad5_p2c iopad5_pad bp_kit_row

* Supplies
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0

* Every enable high
ven_term1 term1_en 0 {vdd}
ven_term2 term2_en 0 {vdd}
ven_term3 term3_en 0 {vdd}
ven_bias1 bias1_en 0 {vdd}
ven_bias2 bias2_en 0 {vdd}
ven_bias3 bias3_en 0 {vdd}

* Kit pads held low
vpad_iopad1 iopad1_pad 0 0
vpad_iopad2 iopad2_pad 0 0
vpad_iopad3 iopad3_pad 0 0
vpad_iopad4 iopad4_pad 0 0
vpad_iopad5 iopad5_pad 0 0

* Each consumer's own bias port at the line's voltage
vbias_term1 term1_bias 0 0.9
vbias_term2 term2_bias 0 0.9
vbias_term3 term3_bias 0 0.9

* Termination pads at 1.2 V common mode, 0.1 V apart
vp_term1 term1_padp 0 1.25
vn_term1 term1_padn 0 1.15
vp_term2 term2_padp 0 1.25
vn_term2 term2_padn 0 1.15
vp_term3 term3_padp 0 1.25
vn_term3 term3_padn 0 1.15

* One consumer's unit gate on each bias cell's own line, drain held at 1.2 V
xunit_bias1 drain_bias1 bias1_bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vdrain_bias1 drain_bias1 0 1.2
xunit_bias2 drain_bias2 bias2_bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vdrain_bias2 drain_bias2 0 1.2
xunit_bias3 drain_bias3 bias3_bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vdrain_bias3 drain_bias3 0 1.2

* Shunt every node to ground through 1 Tohm, which adds 1.2 pA to a unit drain current
.option rshunt=1e12

* KLU solver
.option klu

.control
op

* Unit current on each bias cell's own line
let iref_bias1 = -i(vdrain_bias1) * 1e6
echo "iref_ua = $&iref_bias1"
let iref_bias2 = -i(vdrain_bias2) * 1e6
echo "iref_ua = $&iref_bias2"
let iref_bias3 = -i(vdrain_bias3) * 1e6
echo "iref_ua = $&iref_bias3"

* Termination of each cell between its pads
let r_term1 = 0.1 / abs(i(vp_term1))
echo "r_ohm = $&r_term1"
let r_term2 = 0.1 / abs(i(vp_term2))
echo "r_ohm = $&r_term2"
let r_term3 = 0.1 / abs(i(vp_term3))
echo "r_ohm = $&r_term3"

* Every enable low, where each line must fall to iovss
alter ven_term1 dc = 0
alter ven_term2 dc = 0
alter ven_term3 dc = 0
alter ven_bias1 dc = 0
alter ven_bias2 dc = 0
alter ven_bias3 dc = 0
op
let off_bias1 = abs(i(vdrain_bias1)) * 1e6
let line_bias1 = v(bias1_bias) * 1e3
echo "off_ua = $&off_bias1"
echo "line_mv = $&line_bias1"
let off_bias2 = abs(i(vdrain_bias2)) * 1e6
let line_bias2 = v(bias2_bias) * 1e3
echo "off_ua = $&off_bias2"
echo "line_mv = $&line_bias2"
let off_bias3 = abs(i(vdrain_bias3)) * 1e6
let line_bias3 = v(bias3_bias) * 1e3
echo "off_ua = $&off_bias3"
echo "line_mv = $&line_bias3"
.endc
.end
