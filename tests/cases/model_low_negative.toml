# Drive model with a level one below 0

[pins]
en = {direction = "input", use = "signal", domain = "vdd"}
bias = {direction = "output", use = "analog"}

[model]
kind = "drive"
enable = "en"
pin = "bias"
high = 1
low = -1
