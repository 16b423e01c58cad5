# Width given as text

pitches = "two"
pads = []
core = ["en"]

[pins]
iovdd = {direction = "inout", use = "power", voltage = "vddio"}
en = {direction = "input", use = "signal", domain = "vdd"}
