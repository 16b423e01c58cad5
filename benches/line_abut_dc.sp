bp_bias_abut bias line of six bias cells and the termination of each bp_term beside them
xdut iovdd iovss vdd vss bias a_en s_padp s_padn s_en b_en c_en d_en e_en t_padp t_padn t_en f_en bp_bias_abut

* Supplies and enables
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
vena a_en 0 {vdd}
venb b_en 0 {vdd}
venc c_en 0 {vdd}
vend d_en 0 {vdd}
vene e_en 0 {vdd}
venf f_en 0 {vdd}
vens s_en 0 {vdd}
vent t_en 0 {vdd}

* One consumer's unit gate on the shared line, drain held at 1.2 V
xunit drain bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vdrain drain 0 1.2

* A lone bias cell with its own unit gate, as the reference of every core in the row
xref iovdd iovss vdd vss vdd refbias bp_bias
xrefunit refdrain refbias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vrefdrain refdrain 0 1.2

* Both bp_term's pads at 1.2 V common mode, 0.1 V apart
vsp s_padp 0 1.25
vsn s_padn 0 1.15
vtp t_padp 0 1.25
vtn t_padn 0 1.15

* Shunt every node to ground through 1 Tohm
* Without it the operating point of the resistive extraction with every en low was still in gmin stepping after
* 18 minutes at tt. The shunt adds 1.2 pA to the unit drain current.
.option rshunt=1e12

.control
op
let iref_ua = -i(vdrain) * 1e6
echo "iref_ua = $&iref_ua"

* Bandgap voltage of each core over the lone cell's, near 0 for a core that does not run
let vref = v(xref.side_b) + 8 * (v(xref.side_b) - v(xref.emitter_b))
let va = v(xdut.x0.side_b) + 8 * (v(xdut.x0.side_b) - v(xdut.x0.emitter_b))
let vb = v(xdut.x2.side_b) + 8 * (v(xdut.x2.side_b) - v(xdut.x2.emitter_b))
let vc = v(xdut.x3.side_b) + 8 * (v(xdut.x3.side_b) - v(xdut.x3.emitter_b))
let vd = v(xdut.x4.side_b) + 8 * (v(xdut.x4.side_b) - v(xdut.x4.emitter_b))
let ve = v(xdut.x5.side_b) + 8 * (v(xdut.x5.side_b) - v(xdut.x5.emitter_b))
let vf = v(xdut.x7.side_b) + 8 * (v(xdut.x7.side_b) - v(xdut.x7.emitter_b))
let ra = va / vref
let rb = vb / vref
let rc = vc / vref
let rd = vd / vref
let re = ve / vref
let rf = vf / vref
echo "core_ratio = $&ra"
echo "core_ratio = $&rb"
echo "core_ratio = $&rc"
echo "core_ratio = $&rd"
echo "core_ratio = $&re"
echo "core_ratio = $&rf"

* Termination of each bp_term
let rs = 0.1 / abs(i(vsp))
let rt = 0.1 / abs(i(vtp))
echo "r_ohm = $&rs"
echo "r_ohm = $&rt"

* Every enable low, where the line must fall to iovss
alter vena dc = 0
alter venb dc = 0
alter venc dc = 0
alter vend dc = 0
alter vene dc = 0
alter venf dc = 0
alter vens dc = 0
alter vent dc = 0
op
let off_ua = abs(i(vdrain)) * 1e6
let line_mv = v(bias) * 1e3
echo "off_ua = $&off_ua"
echo "line_mv = $&line_mv"
.endc
.end
