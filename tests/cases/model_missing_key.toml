# Drive model without its level for en low

[pins]
en = {direction = "input", use = "signal", domain = "vdd"}
bias = {direction = "output", use = "analog"}

[model]
kind = "drive"
enable = "en"
pin = "bias"
high = 1
