* small driver and fixture cell for the common-mode budget tests
.subckt shifter a b
xpull a b b b sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends

.subckt fixture iovdd iovss bias
xline bias bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
xshift bias iovss shifter
.ends

.subckt bp_lvds_tx iovdd iovss padp padn bias
xunit_gate unit bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
xdiode_main mid diode iovdd iovdd sg13_hv_pmos w=90u l=1u ng=9 m=1
xdiode_cascode diode casc mid iovdd sg13_hv_pmos w=90u l=1u ng=9 m=1
xpair_sense dump cm tail iovdd sg13_hv_pmos w=8u l=5u ng=2 m=1
xpair_ref trim reference tail iovdd sg13_hv_pmos w=8u l=5u ng=2 m=1
xload_dump dump dump iovss iovss sg13_hv_nmos w=8u l=4u ng=2 m=1
xload_trim trim dump iovss iovss sg13_hv_nmos w=8u l=4u ng=2 m=1
xr_reference_0 reference reference_1 iovss rppd w=1u l=13.15u m=1
xr_reference_1 reference_1 iovss iovss rppd w=1u l=13.15u m=1
xshift padp iovss shifter
xdata_shift padn iovss shifter
.ends
