bp_term_kit differential resistance of each cell beside the kit pad cells
xdut iovdd iovss vdd vss k_pad k_p2c a_padp a_padn a_en a_bias m_pad m_p2c b_padp b_padn b_en b_bias n_pad n_p2c bp_term_kit

* Supplies, enables and the kit pads held low
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
vbiasa a_bias 0 0.9
vbiasb b_bias 0 0.9
vena a_en 0 {vdd}
venb b_en 0 {vdd}
vpadk k_pad 0 0
vpadm m_pad 0 0
vpadn n_pad 0 0

* Every cell's pads at 1.2 V common mode, 0.1 V apart
vap a_padp 0 1.25
van a_padn 0 1.15
vbp b_padp 0 1.25
vbn b_padn 0 1.15

.control
op
let ra = 0.1 / abs(i(vap))
let rb = 0.1 / abs(i(vbp))
echo "r_ohm = $&ra"
echo "r_ohm = $&rb"
.endc
.end
