* bp_bias and bp_lvds_tx stand-ins with a known iovdd current, for the tx_pwrseq deck

* Bias line held by a source
.subckt bp_bias iovdd iovss vdd vss en bias
vline bias iovss 1.05
.ends

* iovdd draws 1 nA a volt, and 1 mA more while en is above 0.6 V and vdd above 1 V; the tail of 3.4 mA
* follows en alone when follow is 1 and stays on when it is 0
.subckt bp_lvds_tx iovdd iovss vdd vss padp padn c2p en bias follow=1 tail=3.4m
bsupply iovdd iovss i = v(iovdd) * 1n + 1m * (v(en) > 0.6) * (v(vdd) > 1)
btail padn padp i = {tail} * (1 - {follow} + {follow} * (v(en) > 0.6))
rfloor padn iovss 1meg
.ends
