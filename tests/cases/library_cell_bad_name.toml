# Cell name with a capital
cells = ["bp_term", "Bp_bias"]

[row]
name = "bp_row"
deck = "benches/row_dc.sp"

[kit_row]
name = "bp_kit_row"
deck = "benches/kit_row_dc.sp"
