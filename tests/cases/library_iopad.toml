# Cell whose tags are those of the kit pad cells
cells = ["bp_term", "bp_iopad"]

[row]
name = "bp_row"
deck = "benches/row_dc.sp"

[kit_row]
name = "bp_kit_row"
deck = "benches/kit_row_dc.sp"
