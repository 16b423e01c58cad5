* bp_bias start-up with Magic's terminal order, kick_out written drain first
.subckt bp_bias iovdd iovss vdd vss en bias
X10 kick_foot kick kick_mirror iovss sg13_hv_nmos ad=0.1p pd=1.28u as=0.1p ps=1.28u w=0.3u l=1u pre_layout=0
X11 kick_mirror kick_mirror iovdd iovdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X13 amp kick_mirror iovdd iovdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X14 amp kick_mirror tail iovdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X15 amp kick_mirror iovdd iovdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=1u pre_layout=0
X16 amp kick_mirror iovdd iovdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u pre_layout=0
X17 amp kick_mirror iovdd iovss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X18 amp gate iovdd iovdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
Cw1 amp kick_mirror 8.3e-17
.ends bp_bias
