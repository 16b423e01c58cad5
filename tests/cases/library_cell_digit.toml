# Cell name with a digit, whose tags would run into another cell's
cells = ["bp_term", "bp_term2"]

[row]
name = "bp_row"
deck = "benches/row_dc.sp"

[kit_row]
name = "bp_kit_row"
deck = "benches/kit_row_dc.sp"
