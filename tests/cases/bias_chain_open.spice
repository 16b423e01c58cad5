* bp_bias core resistors, the last segment of side_b's shunt removed
.subckt bp_bias iovdd iovss vdd vss en bias
X1 iovss iovss iovss rppd l=13.15u w=1u
X7 side_a net_a_1 iovss rppd l=13.15u w=1u
X2 net_a_2 net_a_1 iovss rppd l=13.15u w=1u
X9 net_a_2 iovss iovss rppd l=13.15u w=1u
X3 side_b net_b_1 iovss rppd l=13.15u w=1u
X11 net_b_1 net_b_2 iovss rppd
+ w=1u l=13.15u
X4 emitter_b side_b iovss rppd l=5u w=2u
X6 iovss iovss iovss rppd l=13.15u w=1u
X8 gate gate iovdd iovdd sg13_hv_pmos w=8u l=4u
X10 iovss iovss emitter_b pnpMPA a=2p p=6u
Cw1 side_a net_a_1 1e-16
.ends bp_bias
