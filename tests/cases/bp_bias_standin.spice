* bp_bias stand-in with a known start

* The feed reaches the output diode through a 1 us lag once iovdd, en and vdd are all past their thresholds.
.subckt bp_bias iovdd iovss vdd vss en bias feed=50u
bready ready iovss v = (v(iovdd) > 2.95) * (v(en) > 0.6) * (v(vdd) > 1.1)
rlag ready lag 1k
clag lag iovss 1n
bfeed iovss bias i = {feed} * v(lag)
xline bias bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
.ends
