bp_lvds_tx pin capacitance by small-signal AC, driver off
xdut iovdd iovss vdd vss padp padn c2p en bias bp_lvds_tx

.param pad_level=1.2
.param bias_level=1.05
.param c2p_fraction=0
.param en_fraction=0
.param padp_ac=1
.param padn_ac=0
.param bias_ac=0
.param c2p_ac=0
.param en_ac=0

* Supplies
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0

* Pads, bias, c2p and en
vpadp padp 0 dc {pad_level} ac {padp_ac}
vpadn padn 0 dc {pad_level} ac {padn_ac}
vbias bias 0 dc {bias_level} ac {bias_ac}
vdata c2p 0 dc {c2p_fraction*vdd} ac {c2p_ac}
ven en 0 dc {en_fraction*vdd} ac {en_ac}

.option sparse rshunt=1e13 itl1=1000

.control
* Pads at 1.2 V and the line at 1.05 V, the middles of the charge deck's steps
ac lin 1 1meg 1meg
let c_padp = abs(imag(i(vpadp))) / (2 * pi * 1e6) * 1e12
echo "padp_ac_pf = $&c_padp"
alterparam padp_ac = 0
alterparam padn_ac = 1
reset
ac lin 1 1meg 1meg
let c_padn = abs(imag(i(vpadn))) / (2 * pi * 1e6) * 1e12
echo "padn_ac_pf = $&c_padn"
alterparam padn_ac = 0
alterparam bias_ac = 1
reset
ac lin 1 1meg 1meg
let c_bias = abs(imag(i(vbias))) / (2 * pi * 1e6) * 1e12
echo "bias_ac_pf = $&c_bias"

* c2p from 0 to vdd with pads and line where the charge deck leaves them
alterparam pad_level = 1.3
alterparam bias_level = 1.15
alterparam bias_ac = 0
alterparam c2p_ac = 1
foreach fraction 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  alterparam c2p_fraction = $fraction
  reset
  ac lin 1 1meg 1meg
  let c_c2p = abs(imag(i(vdata))) / (2 * pi * 1e6) * 1e12
  echo "c2p_fraction = $fraction"
  echo "c2p_ac_pf = $&c_c2p"
end

* en from 0 to vdd with c2p high and the bias line at iovss
* With the line live, the operating point failed source stepping once en passed 0.7 vdd, where the driver starts.
* With no line current the driver stays off, and en meets the same gates and shifter as in the charge deck.
alterparam bias_level = 0
alterparam c2p_fraction = 1
alterparam c2p_ac = 0
alterparam en_ac = 1
foreach fraction 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  alterparam en_fraction = $fraction
  reset
  ac lin 1 1meg 1meg
  let c_en = abs(imag(i(ven))) / (2 * pi * 1e6) * 1e12
  echo "en_fraction = $fraction"
  echo "en_ac_pf = $&c_en"
end
.endc
.end
