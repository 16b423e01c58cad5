# Switch model with one pin

[pins]
padp = {direction = "inout", use = "signal"}
padn = {direction = "inout", use = "signal"}
en = {direction = "input", use = "signal", domain = "vdd"}

[model]
kind = "switch"
enable = "en"
pins = ["padp"]
