* bp_pair_case schematic netlist from tests/cases/matched_schematics.py

.subckt bp_pair_case iovss g da db
xa da g iovss iovss sg13_hv_nmos w=8u l=1u ng=4 m=1
xb db g iovss iovss sg13_hv_nmos w=8u l=1u ng=4 m=1
.ends
