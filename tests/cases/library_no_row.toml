# Description without the row
cells = ["bp_term", "bp_bias"]

[kit_row]
name = "bp_kit_row"
deck = "benches/kit_row_dc.sp"
