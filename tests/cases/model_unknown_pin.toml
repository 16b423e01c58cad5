# Drive model whose enable is not a pin of the cell

[pins]
en = {direction = "input", use = "signal", domain = "vdd"}
bias = {direction = "output", use = "analog"}

[model]
kind = "drive"
enable = "nokit_en"
pin = "bias"
high = 1
low = 0
