* small bias cell for the mismatch budget tests, mm_ok already set on a load
.subckt helper a b
xinner a b b b sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends

.subckt bp_bias iovdd iovss vdd vss en bias
xamp_a mirror side_a tail iovdd sg13_hv_pmos w=2u l=4u ng=2 m=1
xamp_b amp side_b tail iovdd sg13_hv_pmos
+ w=2u l=4u ng=2 m=1
xload_a mirror mirror iovss iovss sg13_hv_nmos w=2u l=2u ng=1 m=1 mm_ok=1
xr_side_a_0 side_a iovss iovss rppd w=1u l=13.15u m=1
xq_a iovss iovss side_a pnpMPA w=1u l=2u m=1
xhelp amp iovss helper
.ends
