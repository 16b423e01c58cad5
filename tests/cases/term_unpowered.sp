bp_term with iovdd and vdd at 0 V and en low, pads fed 350 mV apart through 50 ohm each
xdut iovdd iovss vdd vss padp padn en bias bp_term
vio iovdd 0 0
vcore vdd 0 0
vioss iovss 0 0
vcoress vss 0 0
ven en 0 0
vbias bias 0 0
vsourcep sourcep 0 1.375
vsourcen sourcen 0 1.025
rholdp sourcep padp 50
rholdn sourcen padn 50

* The options of the term decks in benches/
.option itl1=1000
.option noopiter
.option sparse

.control
* Each common mode with padp high, then with padn high
foreach cm 0.2 0.6 1.2 1.8 2.2
  let high = $cm + 0.175
  let low = $cm - 0.175
  alter vsourcep dc = $&high
  alter vsourcen dc = $&low
  op
  let padp_ua = abs(i(vsourcep)) * 1e6
  let padn_ua = abs(i(vsourcen)) * 1e6
  echo "pad_ua = $&padp_ua"
  echo "pad_ua = $&padn_ua"
  alter vsourcep dc = $&low
  alter vsourcen dc = $&high
  op
  let padp_ua = abs(i(vsourcep)) * 1e6
  let padn_ua = abs(i(vsourcen)) * 1e6
  echo "pad_ua = $&padp_ua"
  echo "pad_ua = $&padn_ua"
end
.endc
.end
