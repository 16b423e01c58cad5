bp_row figures of every cell on one shared bias line
* Written by bondpitch.bench.arrays from cells/library.toml; do not edit, run make decks
xdut iovdd iovss vdd vss bias term1_padp term1_padn term1_en term2_padp term2_padn term2_en term3_padp term3_padn term3_en term4_padp term4_padn term4_en bias1_en bias2_en bias3_en bias4_en term5_padp term5_padn term5_en bp_row

* Supplies
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0

* Every enable high
ven_term1 term1_en 0 {vdd}
ven_term2 term2_en 0 {vdd}
ven_term3 term3_en 0 {vdd}
ven_term4 term4_en 0 {vdd}
ven_bias1 bias1_en 0 {vdd}
ven_bias2 bias2_en 0 {vdd}
ven_bias3 bias3_en 0 {vdd}
ven_bias4 bias4_en 0 {vdd}
ven_term5 term5_en 0 {vdd}

* Termination pads at 1.2 V common mode, 0.1 V apart
vp_term1 term1_padp 0 1.25
vn_term1 term1_padn 0 1.15
vp_term2 term2_padp 0 1.25
vn_term2 term2_padn 0 1.15
vp_term3 term3_padp 0 1.25
vn_term3 term3_padn 0 1.15
vp_term4 term4_padp 0 1.25
vn_term4 term4_padn 0 1.15
vp_term5 term5_padp 0 1.25
vn_term5 term5_padn 0 1.15

* One consumer's unit gate on the shared line, drain held at 1.2 V
xunit drain bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vdrain drain 0 1.2

* A lone bias cell with its own unit gate, as the reference of every core of its kind
xref_bias iovdd iovss vdd vss vdd ref_bias bp_bias
xrefunit_bias refdrain_bias ref_bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vrefdrain_bias refdrain_bias 0 1.2

* Shunt every node to ground through 1 Tohm, which adds 1.2 pA to a unit drain current
.option rshunt=1e12

* KLU solver
.option klu

.control
op
let iref_ua = -i(vdrain) * 1e6
echo "iref_ua = $&iref_ua"

* Bandgap voltage of each core over its lone reference, near 0 for a core that does not run
let vref_bias = v(xref_bias.side_b) + 8 * (v(xref_bias.side_b) - v(xref_bias.emitter_b))
let core_bias1 = (v(xdut.xbias1.side_b) + 8 * (v(xdut.xbias1.side_b) - v(xdut.xbias1.emitter_b))) / vref_bias
echo "core_ratio = $&core_bias1"
let core_bias2 = (v(xdut.xbias2.side_b) + 8 * (v(xdut.xbias2.side_b) - v(xdut.xbias2.emitter_b))) / vref_bias
echo "core_ratio = $&core_bias2"
let core_bias3 = (v(xdut.xbias3.side_b) + 8 * (v(xdut.xbias3.side_b) - v(xdut.xbias3.emitter_b))) / vref_bias
echo "core_ratio = $&core_bias3"
let core_bias4 = (v(xdut.xbias4.side_b) + 8 * (v(xdut.xbias4.side_b) - v(xdut.xbias4.emitter_b))) / vref_bias
echo "core_ratio = $&core_bias4"

* Termination of each cell between its pads
let r_term1 = 0.1 / abs(i(vp_term1))
echo "r_ohm = $&r_term1"
let r_term2 = 0.1 / abs(i(vp_term2))
echo "r_ohm = $&r_term2"
let r_term3 = 0.1 / abs(i(vp_term3))
echo "r_ohm = $&r_term3"
let r_term4 = 0.1 / abs(i(vp_term4))
echo "r_ohm = $&r_term4"
let r_term5 = 0.1 / abs(i(vp_term5))
echo "r_ohm = $&r_term5"

* Every enable low, where each line must fall to iovss
alter ven_term1 dc = 0
alter ven_term2 dc = 0
alter ven_term3 dc = 0
alter ven_term4 dc = 0
alter ven_bias1 dc = 0
alter ven_bias2 dc = 0
alter ven_bias3 dc = 0
alter ven_bias4 dc = 0
alter ven_term5 dc = 0
op
let off_ua = abs(i(vdrain)) * 1e6
let line_mv = v(bias) * 1e3
echo "off_ua = $&off_ua"
echo "line_mv = $&line_mv"
.endc
.end
