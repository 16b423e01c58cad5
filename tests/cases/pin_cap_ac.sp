bp_term pin capacitance by small-signal AC
xdut iovdd iovss vdd vss padp padn en bias bp_term

.param pad_level=1.2
.param bias_level=0.8
.param en_fraction=0
.param padp_ac=1
.param en_ac=0

* Supplies
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0

* Pads, bias and en
vpadp padp 0 dc {pad_level} ac {padp_ac}
vpadn padn 0 {pad_level}
vbias bias 0 {bias_level}
ven en 0 dc {en_fraction*vdd} ac {en_ac}

* Allow more Newton steps for the operating point
* On some extractions of the resistive netlist the first operating point failed gmin and source stepping with the
* default limit and fell back to a transient, which the bench runner refuses.
.option itl1=1000
* Go straight to gmin stepping, because the plain Newton attempt fails on this netlist and spends all 1000
* iterations first. The figures of every term deck at tt and ss agreed within 1e-6 uA and to six digits of
* r_ohm, and the decks ran about three times faster (doc/solver.md).
.option noopiter

.control
* padp at 1.2 V with the termination off
ac lin 1 1meg 1meg
let c_padp = abs(imag(i(vpadp))) / (2 * pi * 1e6) * 1e12
echo "padp_ac_pf = $&c_padp"

* en from 0 to vdd with pads and bias where the charge deck leaves them
alterparam pad_level = 1.3
alterparam bias_level = 1.0
alterparam padp_ac = 0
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
