bp_term standby and pad leakage with en low
xdut iovdd iovss vdd vss padp padn en bias bp_term

* Supplies, enable low, bias line live
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
ven en 0 0
vbias bias 0 0.9

* Pads held through 50 ohm each
vsourcep sourcep 0 1.2
vsourcen sourcen 0 1.2
rholdp sourcep padp 50
rholdn sourcen padn 50

* Allow more Newton steps for the operating point
* At -40 C the floating gate well defeats the default limit, and the transient fallback can leave currents unsettled at the microampere level.
.option itl1=1000
* Go straight to gmin stepping, because the plain Newton attempt fails on this netlist and spends all 1000
* iterations first. The figures of every term deck at tt and ss agreed within 1e-6 uA and to six digits of
* r_ohm, and the decks ran about three times faster (doc/solver.md).
.option noopiter
* Keep the default solver on the resistive netlist of bp_term. Magic orders its nodes afresh on every
* extraction, and on some orders KLU's operating point fails gmin and source stepping and falls back to a
* transient (term_dc on one of two extractions, pin_cap_bp_term on one of three), which signoff runs without
* a note. The solver report in doc/solver.md gives the comparison.
.option sparse

.control
* Supply currents with the pads at 1.2 V
op
let iovdd_ua = abs(i(vio)) * 1e6
let vdd_ua = abs(i(vcore)) * 1e6
echo "iovdd_ua = $&iovdd_ua"
echo "vdd_ua = $&vdd_ua"
let rail = v(iovdd)
set rail_v = $&rail

* Pads at 0 V
alter vsourcep dc = 0
alter vsourcen dc = 0
op
let padp_ua = abs(i(vsourcep)) * 1e6
let padn_ua = abs(i(vsourcen)) * 1e6
echo "pad_ua = $&padp_ua"
echo "pad_ua = $&padn_ua"

* Pads at iovdd
alter vsourcep dc = $rail_v
alter vsourcen dc = $rail_v
op
let padp_ua = abs(i(vsourcep)) * 1e6
let padn_ua = abs(i(vsourcen)) * 1e6
echo "pad_ua = $&padp_ua"
echo "pad_ua = $&padn_ua"

* Pads at opposite rails, padp high
alter vsourcep dc = $rail_v
alter vsourcen dc = 0
op
let padp_ua = abs(i(vsourcep)) * 1e6
let padn_ua = abs(i(vsourcen)) * 1e6
echo "pad_ua = $&padp_ua"
echo "pad_ua = $&padn_ua"

* Pads at opposite rails, padn high
alter vsourcep dc = 0
alter vsourcen dc = $rail_v
op
let padp_ua = abs(i(vsourcep)) * 1e6
let padn_ua = abs(i(vsourcen)) * 1e6
echo "pad_ua = $&padp_ua"
echo "pad_ua = $&padn_ua"

* Both pads at 3.6 V with iovdd at 3.0 V
alter vio dc = 3.0
alter vsourcep dc = 3.6
alter vsourcen dc = 3.6
op
let padp_ua = abs(i(vsourcep)) * 1e6
let padn_ua = abs(i(vsourcen)) * 1e6
echo "pad_ua = $&padp_ua"
echo "pad_ua = $&padn_ua"

* One pad at 3.6 V and the other at 0 V with iovdd at 3.0 V, padp high (iovdd and padp stay from the case above)
alter vsourcen dc = 0
op
let padp_ua = abs(i(vsourcep)) * 1e6
let padn_ua = abs(i(vsourcen)) * 1e6
echo "pad_ua = $&padp_ua"
echo "pad_ua = $&padn_ua"

* The same with padn high
alter vsourcep dc = 0
alter vsourcen dc = 3.6
op
let padp_ua = abs(i(vsourcep)) * 1e6
let padn_ua = abs(i(vsourcen)) * 1e6
echo "pad_ua = $&padp_ua"
echo "pad_ua = $&padn_ua"

* Both supplies off, pads together from 0 to 2.4 V
alter vio dc = 0
alter vcore dc = 0
foreach level 0 0.6 1.2 1.8 2.4
  alter vsourcep dc = $level
  alter vsourcen dc = $level
  op
  let padp_ua = abs(i(vsourcep)) * 1e6
  let padn_ua = abs(i(vsourcen)) * 1e6
  echo "off_ua = $&padp_ua"
  echo "off_ua = $&padn_ua"
end
.endc
.end
