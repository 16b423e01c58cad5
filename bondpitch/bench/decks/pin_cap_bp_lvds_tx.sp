bp_lvds_tx pin capacitance by charge over swing, driver off
xdut iovdd iovss vdd vss padp padn c2p en bias bp_lvds_tx

* Supplies
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0

* Pads, bias and c2p step while en is low, then en rises
* Each ramp takes 1 ns, as in the pin capacitance deck of bp_term. The pads step about the common mode.
vpadp padp 0 pwl(0 1.1 2n 1.1 3n 1.3)
vpadn padn 0 pwl(0 1.1 8n 1.1 9n 1.3)
vbias bias 0 pwl(0 0.95 14n 0.95 15n 1.15)
vdata c2p 0 pwl(0 0 20n 0 21n {vdd})
ven en 0 pwl(0 0 30n 0 31n {vdd})

* Keep the default solver with 10 Tohm from every node to ground and more Newton steps, as tx_standby does,
* because the nodes between open switches make the standby operating point singular.
.option sparse rshunt=1e13 itl1=1000

.control
tran 0.1n 50n 0 0.2n
meas tran q_padp integ i(vpadp) from=1.5n to=7.5n
meas tran q_padn integ i(vpadn) from=7.5n to=13.5n
meas tran q_bias integ i(vbias) from=13.5n to=19.5n
meas tran q_c2p integ i(vdata) from=19.5n to=29.5n
meas tran q_en integ i(ven) from=29.5n to=49.5n
meas tran v_c2p find v(c2p) at=29n
meas tran v_en find v(en) at=49n
let c_padp = abs(q_padp) / 0.2 * 1e12
let c_padn = abs(q_padn) / 0.2 * 1e12
let c_bias = abs(q_bias) / 0.2 * 1e12
let c_c2p = abs(q_c2p) / v_c2p * 1e12
let c_en = abs(q_en) / v_en * 1e12
echo "padp_pf = $&c_padp"
echo "padn_pf = $&c_padn"
echo "bias_pf = $&c_bias"
echo "c2p_pf = $&c_c2p"
echo "en_pf = $&c_en"
.endc
.end
