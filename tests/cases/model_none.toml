# Cell description without a [model] table

[pins]
en = {direction = "input", use = "signal", domain = "vdd"}
bias = {direction = "output", use = "analog"}
