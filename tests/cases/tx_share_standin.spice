* bp_bias and bp_lvds_tx stand-ins with a known tail, for the tx_share deck

* Bias line held by a source
.subckt bp_bias iovdd iovss vdd vss en bias
vline bias iovss 1.05
.ends

* A tail of 3.4 mA into the pads beside a 20 kohm sense resistor, raised by 0.1 mA for 20 ns at peak_at and
* lowered by 0.2 mA for 20 ns at dip_at
.subckt bp_lvds_tx iovdd iovss vdd vss padp padn c2p en bias peak_at=2u dip_at=3u
vpeak peak iovss pwl(0 0 {peak_at} 0 {peak_at + 1n} 1 {peak_at + 20n} 1 {peak_at + 21n} 0)
vdip dip iovss pwl(0 0 {dip_at} 0 {dip_at + 1n} 1 {dip_at + 20n} 1 {dip_at + 21n} 0)
btail padn padp i = 3.4m + 0.1m * v(peak) - 0.2m * v(dip)
rsense padp padn 20k
rfloor padn iovss 1meg
.ends
