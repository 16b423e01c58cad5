# Description with a key of its own
cells = ["bp_term", "bp_bias"]
flipped = true

[row]
name = "bp_row"
deck = "benches/row_dc.sp"

[kit_row]
name = "bp_kit_row"
deck = "benches/kit_row_dc.sp"
