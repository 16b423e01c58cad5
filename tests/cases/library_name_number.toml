# Array name given as a number
cells = ["bp_term", "bp_bias"]

[row]
name = 1
deck = "benches/row_dc.sp"

[kit_row]
name = "bp_kit_row"
deck = "benches/kit_row_dc.sp"
