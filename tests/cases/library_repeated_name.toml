# Two arrays of one name
cells = ["bp_term", "bp_bias"]

[row]
name = "bp_row"
deck = "benches/row_dc.sp"

[kit_row]
name = "bp_row"
deck = "benches/kit_row_dc.sp"
