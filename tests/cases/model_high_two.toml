# Drive model with a level one past 1

[pins]
en = {direction = "input", use = "signal", domain = "vdd"}
bias = {direction = "output", use = "analog"}

[model]
kind = "drive"
enable = "en"
pin = "bias"
high = 2
low = 0
