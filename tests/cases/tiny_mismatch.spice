* tiny cell with one mismatch device for the bench runner tests
.subckt tiny_diode a b
xdiode a a b b sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
