# Drive model with a level given as text

[pins]
en = {direction = "input", use = "signal", domain = "vdd"}
bias = {direction = "output", use = "analog"}

[model]
kind = "drive"
enable = "en"
pin = "bias"
high = "1"
low = 0
