# Corner table with an unclosed table header

[[corner
name = "tt"
process = "tt"
vdd = 1.2
