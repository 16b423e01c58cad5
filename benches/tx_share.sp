bp_lvds_tx tail of a live driver while a second driver on its bias line sleeps and wakes, bp_bias in the fixture
xbias iovdd iovss vdd vss en bias bp_bias
xlive iovdd iovss vdd vss padp padn c2p en bias bp_lvds_tx
xother iovdd iovss vdd vss otherp othern c2p en_other bias bp_lvds_tx

* Supplies, data and the live enable
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
ven en 0 {vdd}
vdata c2p 0 {vdd}

* Second driver in standby, awake from 1 us to 3 us, with 1 ns edges
ven_other en_other 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)

* Loads, the live one through a probe
vprobep padp loadp 0
rload loadp padn 100
rother otherp othern 100

* A second 100 ohm joins the live load at 4.5 us for the sense conductance
vhalve halve 0 pwl(0 0 4.5u 0 4.501u 1)
bhalve loadp padn i = v(loadp, padn) * 0.01 * v(halve)

* Default solver, with 10 Tohm from every node to ground
* With KLU, the operating point failed with the second driver in standby and also with it awake, where
* a lone driver converges.
.option sparse reltol=1e-5 rshunt=1e13

.control
* Find the operating point by a transient with the supplies ramped in 2 us, run for 5 us
* tx_dc runs the same transient for 10 us. At 5 us both tails moved by under 1e-5 at tt and ss. Steps of 20 ns
* failed on a time step too small at ss and of 50 ns at tt, so the 2 ns step stays.
optran 0 0 0 2n 5u 2u

* Standby, wake and sleep of the second driver, then the halved load, 552 points with 10 ns steps at most
* A 2 ns step limit read the same tails within 1e-5 at tt and ss, in 1.7 times the time at tt.
tran 10n 5.52u 0 10n

* Sense conductance from the load current at 100 and 50 ohm, as tx_dc takes it
let vod = v(padp) - v(padn)
meas tran load_full avg i(vprobep) from=4.45u to=4.5u > meas.log
meas tran vod_full avg vod from=4.45u to=4.5u > meas.log
meas tran load_half avg i(vprobep) from=5.45u to=5.5u > meas.log
meas tran vod_half avg vod from=5.45u to=5.5u > meas.log
let sense = (load_half - load_full) / (vod_full - vod_half)
let sense_kohm = 1e-3 / sense
echo "sense_kohm = $&sense_kohm"

* Least and greatest tail before the load changes
let tail = abs(i(vprobep) + vod * sense) * 1e3
meas tran least min tail from=0 to=4.5u > meas.log
meas tran greatest max tail from=0 to=4.5u > meas.log
echo "tail_ma = $&least"
echo "tail_ma = $&greatest"
.endc
.end
