bp_lvds_tx common-mode loop gain, loop opened at the sense input of the amplifier
xbias iovdd_bias iovss vdd vss en bias bp_bias
xdut iovdd iovss vdd vss padp padn c2p en bias cm cm_loop bp_lvds_tx_open

* Supplies, enable and data
vio iovdd 0 {vddio}
viobias iovdd_bias 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
ven en 0 {vdd}
vdata c2p 0 {vdd}

* Load and pad capacitance, cpad set by the runner
rload padp padn 100
cpadp padp 0 {cpad}
cpadn padn 0 {cpad}

* Probe between the sense network (cm) and the amplifier's input (cm_loop)
* Both injections are kept, because the amplifier's gate is not an open circuit against the sense network's
* 5 kohm at the frequencies that matter. The loop gain is Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2).
vinj cm_loop cm dc 0 ac 1
iinj 0 cm_loop dc 0 ac 0

.option klu reltol=1e-5 rshunt=1e13

.control
* Find the operating point as tx_dc does
optran 0 0 0 2n 10u 2u

* Voltage injection, then current injection
ac dec 20 1 10g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 10g

* Middlebrook's loop gain from both runs
let tv = -ac1.v(cm) / ac1.v(cm_loop)
let returned = -ac2.vinj#branch
let ti = -returned / (returned + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_db = loop_db[0]
echo "dc_db = $&dc_db"
meas ac ugf_hz when loop_db = 0 fall = last
meas ac phase_deg find loop_deg at = ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_deg
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* Voltage injection alone, for comparison
let tv_db = db(tv)
let tv_deg = 180 / pi * cph(tv)
meas ac ugf_v_hz when tv_db = 0 fall = last
meas ac phase_v_deg find tv_deg at = ugf_v_hz
let pm_v_deg = 180 + phase_v_deg
echo "pm_v_deg = $&pm_v_deg"
.endc
.end
