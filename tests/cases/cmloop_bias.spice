* small stand-in for the bias cell's netlist, for the loop-opening tests
.subckt bp_ls_up iovdd iovss en en_b reset q q_b
xset q_b en iovss iovss sg13_hv_nmos w=4u l=0.45u ng=2 m=1
.ends

.subckt bp_bias iovdd iovss vdd vss en bias
xline bias bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
.ends
