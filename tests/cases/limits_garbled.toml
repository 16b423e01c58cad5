# Corner table cut short

[[corner]]
name = "tt"
process = "tt
vdd = 1.2
