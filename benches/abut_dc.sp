bp_term_abut differential resistance of each cell in the array
xdut iovdd iovss vdd vss bias a_padp a_padn a_en b_padp b_padn b_en c_padp c_padn c_en d_padp d_padn d_en bp_term_abut

* Supplies and enables
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
vbias bias 0 0.9
vena a_en 0 {vdd}
venb b_en 0 {vdd}
venc c_en 0 {vdd}
vend d_en 0 {vdd}

* Every cell's pads at 1.2 V common mode, 0.1 V apart
vap a_padp 0 1.25
van a_padn 0 1.15
vbp b_padp 0 1.25
vbn b_padn 0 1.15
vcp c_padp 0 1.25
vcn c_padn 0 1.15
vdp d_padp 0 1.25
vdn d_padn 0 1.15

.control
op
let ra = 0.1 / abs(i(vap))
let rb = 0.1 / abs(i(vbp))
let rc = 0.1 / abs(i(vcp))
let rd = 0.1 / abs(i(vdp))
echo "r_ohm = $&ra"
echo "r_ohm = $&rb"
echo "r_ohm = $&rc"
echo "r_ohm = $&rd"
.endc
.end
