# Model of a kind the writer does not know

[pins]
en = {direction = "input", use = "signal", domain = "vdd"}
bias = {direction = "output", use = "analog"}

[model]
kind = "pulldown"
enable = "en"
pin = "bias"
