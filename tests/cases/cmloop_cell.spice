* small stand-in for the driver's netlist, for the loop-opening tests
.subckt bp_ls_up iovdd iovss en en_b reset q q_b
xset q_b en iovss iovss sg13_hv_nmos w=4u l=0.45u ng=2 m=1
.ends

.subckt bp_lvds_tx iovdd iovss vdd vss padp padn c2p en bias
xpair_sense dump cm amp_tail iovdd sg13_hv_pmos w=8u l=5u ng=2 m=1
xpair_ref trim reference amp_tail iovdd sg13_hv_pmos w=8u l=5u ng=2 m=1
xr_sense_p_0 sense_p cm iovss rppd w=1u l=13.15u m=1
.ends
