# Array named after a cell
cells = ["bp_term", "bp_bias"]

[row]
name = "bp_bias"
deck = "benches/row_dc.sp"

[kit_row]
name = "bp_kit_row"
deck = "benches/kit_row_dc.sp"
