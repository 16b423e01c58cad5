bp_bias_kit bias line of each bias cell beside the kit pad cells
xdut iovdd iovss vdd vss k_pad k_p2c a_en a_bias m_pad m_p2c b_en b_bias n_pad n_p2c bp_bias_kit

* Supplies, enables and the kit pads held low
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
vena a_en 0 {vdd}
venb b_en 0 {vdd}
vpadk k_pad 0 0
vpadm m_pad 0 0
vpadn n_pad 0 0

* One consumer's unit gate on each cell's own line, drain held at 1.2 V
xunita draina a_bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
xunitb drainb b_bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vdraina draina 0 1.2
vdrainb drainb 0 1.2

.control
op
let ia = -i(vdraina) * 1e6
let ib = -i(vdrainb) * 1e6
echo "iref_ua = $&ia"
echo "iref_ua = $&ib"

* Both enables low, where each line must fall to iovss
alter vena dc = 0
alter venb dc = 0
op
let offa = abs(i(vdraina)) * 1e6
let offb = abs(i(vdrainb)) * 1e6
let linea = v(a_bias) * 1e3
let lineb = v(b_bias) * 1e3
echo "off_ua = $&offa"
echo "off_ua = $&offb"
echo "line_mv = $&linea"
echo "line_mv = $&lineb"
.endc
.end
