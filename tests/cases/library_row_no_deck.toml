# Row without its deck
cells = ["bp_term", "bp_bias"]

[row]
name = "bp_row"

[kit_row]
name = "bp_kit_row"
deck = "benches/kit_row_dc.sp"
