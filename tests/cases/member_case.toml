# One-pitch consumer on the bias line

pitches = 1
pads = []
core = ["en"]

[pins]
iovdd = {direction = "inout", use = "power", voltage = "vddio"}
iovss = {direction = "inout", use = "ground"}
vdd = {direction = "inout", use = "power", voltage = "vdd"}
vss = {direction = "inout", use = "ground"}
en = {direction = "input", use = "signal", domain = "vdd"}
bias = {direction = "input", use = "analog"}
