# One cell listed twice
cells = ["bp_term", "bp_bias", "bp_term"]

[row]
name = "bp_row"
deck = "benches/row_dc.sp"

[kit_row]
name = "bp_kit_row"
deck = "benches/kit_row_dc.sp"
