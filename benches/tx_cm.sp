bp_lvds_tx common mode, swing and tail of one data state into 100 ohm, bp_bias in the fixture
xbias iovdd_bias iovss vdd vss en bias bp_bias
xdut iovdd iovss vdd vss padp padn c2p en bias bp_lvds_tx

* Supplies, enable and data
vio iovdd 0 {vddio}
viobias iovdd_bias 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
ven en 0 {vdd}
vdata c2p 0 {vdd}
rload padp padn 100

.option klu reltol=1e-5 rshunt=1e13

.control
* Find the operating point as tx_dc does
* The budget's samples replace this line by node sets from this deck's own nominal run, which is about
* 25 times faster. See the driver's README, Common-mode budget.
optran 0 0 0 2n 10u 2u
op

* Figures of padp high
* The tail is the drain current of the upper source's cascode, which tx_dc reads from two loads.
let vod_mv = (v(padp) - v(padn)) * 1e3
let vos_v = (v(padp) + v(padn)) / 2
let tail_ma = abs(@n.xdut.xtop_cascode.nsg13_hv_pmos[ids]) * 1e3
* Print ten digits, because some groups move the common mode by less than the six that echo gives.
set numdgt=10
print vod_mv
print vos_v
print tail_ma
print all > nodes.txt
.endc
.end
