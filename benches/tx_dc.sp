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
vdata c2p 0 {vdd}

* Load through probes
vprobep padp loadp 0
vproben padn loadn 0
rload loadp loadn 100

* The tail reads a difference of two load currents 0.25 % apart, which needs reltol 1e-5. With the default,
* the sense resistance read 38 and -473 kohm in the two states at tt -40 C, iovdd 3.6 V, and 20.81 kohm with
* 1e-5 and with 1e-6 alike. rshunt puts 10 Tohm from every node to ground, which keeps the pnp dummies and
* rppd heads of the fixture from a singular matrix at the start of the transient op.
.option klu reltol=1e-5 rshunt=1e13

.control
* Find every operating point by a transient with the supplies ramped in 2 us
* Newton, gmin and source stepping fail at iovdd 3.0 V (singular rppd nodes, then NaN), and Newton alone found
* a state without tail current at tt, iovdd 3.0 V. The transient op with 5 ns steps and a 1 us ramp stopped on
* a time step too small at tt, iovdd 3.6 V, and one without a ramp at tt -40 C, iovdd 3.6 V. A power-up
* transient of the same fixture settled within 4 uV over its last 2 us at tt, iovdd 3.0 V.
optran 0 0 0 2n 10u 2u
* Tail from two loads
* The sense resistors take part of the tail inside the cell, where no probe reaches. A second operating point
* into 50 ohm gives their conductance from the change of the load current, and the tail is the load current
* plus the sense current.
op
let vod = v(padp) - v(padn)
let vos = (v(padp) + v(padn)) / 2
let load = i(vprobep)
set vod_high = "$&vod"
set vos_high = "$&vos"
set load_high = "$&load"
alter rload resistance = 50
op
let vod = v(padp) - v(padn)
let load = i(vprobep)
set vod_high_half = "$&vod"
set load_high_half = "$&load"

* padp low
alter vdata dc = 0
alter rload resistance = 100
op
let vod = v(padp) - v(padn)
let vos = (v(padp) + v(padn)) / 2
let load = i(vprobep)
set vod_low = "$&vod"
set vos_low = "$&vos"
set load_low = "$&load"
alter rload resistance = 50
op
let vod = v(padp) - v(padn)
let load = i(vprobep)
set vod_low_half = "$&vod"
set load_low_half = "$&load"

* Figures of both states
let sense_high = ($load_high_half - $load_high) / ($vod_high - $vod_high_half)
let sense_low = ($load_low_half - $load_low) / ($vod_low - $vod_low_half)
let vod_mv = abs($vod_high) * 1e3
echo "vod_mv = $&vod_mv"
let vod_mv = abs($vod_low) * 1e3
echo "vod_mv = $&vod_mv"
echo "vos_v = $vos_high"
echo "vos_v = $vos_low"
let tail_ma = abs($load_high + $vod_high * sense_high) * 1e3
echo "tail_ma = $&tail_ma"
let tail_ma = abs($load_low + $vod_low * sense_low) * 1e3
echo "tail_ma = $&tail_ma"
let sense_kohm = 1e-3 / sense_high
echo "sense_kohm = $&sense_kohm"
let sense_kohm = 1e-3 / sense_low
echo "sense_kohm = $&sense_kohm"
let dvod_mv = abs(abs($vod_high) - abs($vod_low)) * 1e3
let dvos_mv = abs($vos_high - $vos_low) * 1e3
echo "dvod_mv = $&dvod_mv"
echo "dvos_mv = $&dvos_mv"
.endc
.end
