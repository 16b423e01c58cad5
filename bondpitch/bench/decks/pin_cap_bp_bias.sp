bp_bias pin capacitance, en by charge over swing and the line by small-signal AC
xdut iovdd iovss vdd vss en bias bp_bias

.param en_level=0

* Supplies
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0

* en rises with the core off, the line left to the cell
* The ramp takes 1 ns, as in the pin capacitance deck of bp_term.
ven en 0 pwl(0 {en_level*vdd} 20n {en_level*vdd} 21n {vdd})

* A small-signal current into the line, which adds nothing at its operating point
iline 0 bias dc 0 ac 1

.option klu

.control
* A 0.2 ns step limit reads en within 0.3 % of a 20 ps limit on the same ramp (tt and ss, the extraction of 9b64014).
tran 0.1n 40n 0 0.2n
meas tran q_en integ i(ven) from=19.5n to=39.5n
meas tran v_en find v(en) at=39n
let c_en = abs(q_en) / v_en * 1e12
echo "en_pf = $&c_en"

* The line's capacitance is read with the core running, because the decoupling gates are inverted only at the line's voltage.
alterparam en_level = 1
reset
ac lin 1 1meg 1meg
let c_bias = abs(imag(1 / v(bias))) / (2 * pi * 1e6) * 1e12
echo "bias_pf = $&c_bias"
.endc
.end
