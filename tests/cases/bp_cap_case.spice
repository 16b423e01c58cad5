* bp_cap_case schematic netlist from tests/cases/matched_schematics.py

.subckt bp_cap_case iovdd iovss bias
xn iovss bias iovss iovss sg13_hv_nmos w=10u l=8u ng=2 m=1
xp iovdd bias iovdd iovdd sg13_hv_pmos w=10u l=8u ng=2 m=1
.ends
