# Drive model with a level given as a boolean

[pins]
en = {direction = "input", use = "signal", domain = "vdd"}
bias = {direction = "output", use = "analog"}

[model]
kind = "drive"
enable = "en"
pin = "bias"
high = true
low = 0
