# Slow corner without its I/O supply

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
params = {}
