# Two arrays on one deck
cells = ["bp_term", "bp_bias"]

[row]
name = "bp_row"
deck = "benches/row_dc.sp"

[kit_row]
name = "bp_kit_row"
deck = "benches/row_dc.sp"
