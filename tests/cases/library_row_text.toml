# Row given as text
cells = ["bp_term", "bp_bias"]
row = "bp_row"

[kit_row]
name = "bp_kit_row"
deck = "benches/kit_row_dc.sp"
