bp_term pin capacitance by charge over swing
xdut iovdd iovss vdd vss padp padn en bias bp_term

* Supplies
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0

* Pads and bias step while the termination is off, then en rises
* Each ramp takes 1 ns, so that the current into a pin is flat while it charges and 0.2 ns steps integrate it.
vpadp padp 0 pwl(0 1.1 2n 1.1 3n 1.3)
vpadn padn 0 pwl(0 1.1 8n 1.1 9n 1.3)
vbias bias 0 pwl(0 0.8 14n 0.8 15n 1.0)
ven en 0 pwl(0 0 20n 0 21n {vdd})

* Keep the default solver on the resistive netlist of bp_term. Magic orders its nodes afresh on every
* extraction, and on some orders KLU's operating point fails gmin and source stepping and falls back to a
* transient (term_dc on one of two extractions, pin_cap_bp_term on one of three), which signoff runs without
* a note. The solver report in doc/solver.md gives the comparison.
.option sparse
* Allow more Newton steps for the operating point, as in term_standby
.option itl1=1000
* Go straight to gmin stepping, because the plain Newton attempt fails on this netlist and spends all 1000
* iterations first. The figures of every term deck at tt and ss agreed within 1e-6 uA and to six digits of
* r_ohm, and the decks ran about three times faster (doc/solver.md).
.option noopiter

* On the same ramps a 0.2 ns step limit reads padp, padn and bias within 0.01 % of a 20 ps limit and en within 0.35 %,
* in 16 to 19 s against 94 to 98 s on one core (tt and ss, the extraction of 9b64014). The 0.1 ns edges with 20 ps
* steps that this deck had before read padp 0.19 % and en 0.5 % higher at tt.
.control
tran 0.1n 40n 0 0.2n
meas tran q_padp integ i(vpadp) from=1.5n to=7.5n
meas tran q_padn integ i(vpadn) from=7.5n to=13.5n
meas tran q_bias integ i(vbias) from=13.5n to=19.5n
meas tran q_en integ i(ven) from=19.5n to=39.5n
meas tran v_en find v(en) at=39n
let c_padp = abs(q_padp) / 0.2 * 1e12
let c_padn = abs(q_padn) / 0.2 * 1e12
let c_bias = abs(q_bias) / 0.2 * 1e12
let c_en = abs(q_en) / v_en * 1e12
echo "padp_pf = $&c_padp"
echo "padn_pf = $&c_padn"
echo "bias_pf = $&c_bias"
echo "en_pf = $&c_en"
.endc
.end
