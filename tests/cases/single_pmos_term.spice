* one PMOS with its well on the padn side
.subckt single_term padp padn iovdd iovss
xr_p padp a iovss rppd w=20u l=3.30u m=1
xr_n b padn iovss rppd w=20u l=3.30u m=1
xgate_n a 0 b iovss sg13_hv_nmos w=400u l=0.45u ng=40 m=1
xgate_p b iovdd a b sg13_hv_pmos w=1600u l=0.4u ng=160 m=1
.ends
