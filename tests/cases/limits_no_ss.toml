# Only the typical corner

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}
