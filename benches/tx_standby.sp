bp_lvds_tx standby and pad leakage with en low, bp_bias in the fixture
xbias iovdd_bias iovss vdd vss en_bias bias bp_bias
xdut iovdd iovss vdd vss padp padn c2p en bias bp_lvds_tx

* Supplies, enable low, bias line live
* The bias cell has a supply of its own, so that iovdd carries the driver alone.
vio iovdd 0 {vddio}
viobias iovdd_bias 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
ven en 0 0
venbias en_bias 0 {vdd}
vdata c2p 0 0

* Pads held through 50 ohm each
vsourcep sourcep 0 1.2
vsourcen sourcen 0 1.2
rholdp sourcep padp 50
rholdn sourcen padn 50

* Keep the default solver, with 10 Tohm from every node to ground and more Newton steps
* Floating nodes between open switches made the operating point singular in standby. With KLU, the pads at
* 3.6 V with iovdd 3.0 V still failed gmin and source stepping at tt, also with itl1=1000, and the transient
* op that followed read 1.02 uA of pad current that was still settling. rshunt adds about 0.9 nA to iovdd_ua
* at 1e12 ohm and 0.09 nA at 1e13 ohm (tt, 25 C, from 1.09 to 0.21 nA). noopiter goes straight to gmin
* stepping, because the first Newton attempt fails at every state here. At ss, 25 C with the extracted bias
* cell it read every figure within 4e-4 of the deck without it, in 17 s against 80 s.
.option sparse rshunt=1e13 itl1=1000 noopiter

.control
* Find every operating point by a transient with the supplies ramped in 1 us, as tx_dc does

* Supply currents with the pads at 1.2 V
op
let iovdd_ua = abs(i(vio)) * 1e6
let vdd_ua = abs(i(vcore)) * 1e6
echo "iovdd_ua = $&iovdd_ua"
echo "vdd_ua = $&vdd_ua"
let line_v = v(bias)
echo "line_v = $&line_v"
let rail = v(iovdd)
set rail_v = $&rail
let core = v(vdd)
set core_v = $&core

* The same with c2p high
alter vdata dc = $core_v
op
let iovdd_ua = abs(i(vio)) * 1e6
let vdd_ua = abs(i(vcore)) * 1e6
echo "iovdd_ua = $&iovdd_ua"
echo "vdd_ua = $&vdd_ua"
alter vdata dc = 0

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

* Pads at opposite rails, each pad swept up from 0 V while the other stays at 0 V
* A fresh operating point at opposite rails failed gmin and source stepping with the extracted bias cell at ss
* 25 C, and the transient op that followed read 1.33 uA of pad current that was still settling. In a sweep every
* point starts from the last one.
let step = $rail_v / 30
set step_v = $&step
alter vsourcep dc = 0
alter vsourcen dc = 0
dc vsourcep 0 $rail_v $step_v
let last = length(v(padp)) - 1
let padp_ua = abs(i(vsourcep)[last]) * 1e6
let padn_ua = abs(i(vsourcen)[last]) * 1e6
echo "pad_ua = $&padp_ua"
echo "pad_ua = $&padn_ua"
alter vsourcep dc = 0
dc vsourcen 0 $rail_v $step_v
let last = length(v(padn)) - 1
let padp_ua = abs(i(vsourcep)[last]) * 1e6
let padn_ua = abs(i(vsourcen)[last]) * 1e6
echo "pad_ua = $&padp_ua"
echo "pad_ua = $&padn_ua"
* Both pads at 3.6 V with iovdd at 3.0 V
alter vio dc = 3.0
alter viobias dc = 3.0
alter vsourcep dc = 3.6
alter vsourcen dc = 3.6
op
let padp_ua = abs(i(vsourcep)) * 1e6
let padn_ua = abs(i(vsourcen)) * 1e6
echo "pad_ua = $&padp_ua"
echo "pad_ua = $&padn_ua"

* Every supply off, pads together from 0 to 2.4 V
alter vio dc = 0
alter viobias dc = 0
alter vcore dc = 0
alter venbias dc = 0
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
