bp_bias unit mirror current with en high
xdut iovdd iovss vdd vss en bias bp_bias

* Supplies and enable
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
ven en 0 {vdd}

* One consumer's unit gate, drain held at 1.2 V
xunit drain bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vdrain drain 0 1.2

* Keep the default solver, because KLU found the core's zero-current state in one mismatch sample.
* With KLU, sample 27 of 30 at tt read 1.918 uA against 44.33 uA with Sparse 1.3 (signoff run at afb50ca,
* the sample's deck then run again with each solver), and bias_iref_mc read 0.200 against 0.0848.
.option sparse

.control
op
let iref_ua = -i(vdrain) * 1e6
echo "iref_ua = $&iref_ua"

* Bandgap voltage of the core, from side_b and the emitter of the eight-unit pnp
let vbg = v(xdut.side_b) + 8 * (v(xdut.side_b) - v(xdut.emitter_b))
echo "vbg_v = $&vbg"

* Start-up node and amplifier input offset, both near zero once the core runs
let kick_mv = v(xdut.kick) * 1e3
let offset_mv = (v(xdut.side_a) - v(xdut.side_b)) * 1e3
echo "kick_mv = $&kick_mv"
echo "offset_mv = $&offset_mv"
let line_v = v(bias)
echo "line_v = $&line_v"
.endc
.end
