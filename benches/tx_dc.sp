bp_lvds_tx swing, common mode and tail into 100 ohm, bp_bias in the fixture
xbias iovdd_bias iovss vdd vss en bias bp_bias
xdut iovdd iovss vdd vss padp padn c2p en bias bp_lvds_tx

* Supplies, enable and data
* The bias cell has a supply of its own, so that iovdd carries the driver alone.
vio iovdd 0 {vddio}
viobias iovdd_bias 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
ven en 0 {vdd}
* The data is vdd times a level from 0 to 1, so that one sweep runs at every vdd.
vdata level 0 1
edata c2p 0 level 0 {vdd}

* Load through probes
vprobep padp loadp 0
vproben padn loadn 0
rload loadp loadn 100

* The tail reads a difference of two load currents 0.25 % apart, which needs reltol 1e-5. With the default,
* the sense resistance read 38 and -473 kohm in the two states at tt -40 C, iovdd 3.6 V, and 20.81 kohm with
* 1e-5 and with 1e-6 alike. rshunt puts 10 Tohm from every node to ground, which keeps the pnp dummies and
* rppd heads of the fixture from a singular matrix at the start of the transient op. KLU stopped on a singular
* matrix in the extracted bias cell, so the deck keeps the default solver.
.option reltol=1e-5 rshunt=1e13

.control
* Find the first operating point by a transient with the supplies ramped in 2 us
* Newton, gmin and source stepping fail at iovdd 3.0 V (singular rppd nodes, then NaN), and Newton alone found
* a state without tail current at tt, iovdd 3.0 V. The transient must run 10 us, because after 5 or 8 us the
* state had not settled and every point of the sweep fell back to a transient of its own. Steps of 5 ns read
* the figures of 2 ns steps within 3e-5 at tt and at ss, iovdd 3.0 and 3.6 V, and 10 ns steps stopped on a time
* step too small.
optran 0 0 0 5n 10u 2u

* Sweep the load and then the data from that point
* Every point of a sweep starts from the one before, so the transient op runs once. The data falls in tenths of vdd
* through the shifter's threshold. A second load of 50 ohm gives the sense resistors' conductance from the
* change of the load current, because they take part of the tail inside the cell, where no probe reaches. The
* tail is the load current plus the sense current.
dc rload 100 50 -50 vdata 1 0 -0.1
let last = length(v(padp)) - 1
let vod = v(padp) - v(padn)
let vos = (v(padp) + v(padn)) / 2
let load = i(vprobep)
let vod_high = vod[0]
let vod_high_half = vod[1]
let vos_high = vos[0]
let load_high = load[0]
let load_high_half = load[1]
let vod_low = vod[last - 1]
let vod_low_half = vod[last]
let vos_low = vos[last - 1]
let load_low = load[last - 1]
let load_low_half = load[last]

* Figures of both states
let sense_high = (load_high_half - load_high) / (vod_high - vod_high_half)
let sense_low = (load_low_half - load_low) / (vod_low - vod_low_half)
let vod_mv = abs(vod_high) * 1e3
echo "vod_mv = $&vod_mv"
let vod_mv = abs(vod_low) * 1e3
echo "vod_mv = $&vod_mv"
echo "vos_v = $&vos_high"
echo "vos_v = $&vos_low"
let tail_ma = abs(load_high + vod_high * sense_high) * 1e3
echo "tail_ma = $&tail_ma"
let tail_ma = abs(load_low + vod_low * sense_low) * 1e3
echo "tail_ma = $&tail_ma"
let sense_kohm = 1e-3 / sense_high
echo "sense_kohm = $&sense_kohm"
let sense_kohm = 1e-3 / sense_low
echo "sense_kohm = $&sense_kohm"
let dvod_mv = abs(abs(vod_high) - abs(vod_low)) * 1e3
let dvos_mv = abs(vos_high - vos_low) * 1e3
echo "dvod_mv = $&dvod_mv"
echo "dvos_mv = $&dvos_mv"
.endc
.end
