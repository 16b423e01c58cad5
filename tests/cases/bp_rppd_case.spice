* bp_rppd_case schematic netlist from tests/cases/matched_schematics.py

.subckt bp_rppd_case iovss a1 a2 b1 b2
xa a1 a2 iovss rppd w=1u l=4u m=2
xb b1 b2 iovss rppd w=1u l=4u m=2
.ends
