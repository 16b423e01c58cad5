# Driver model without its data input

[pins]
padp = {direction = "output", use = "signal"}
padn = {direction = "output", use = "signal"}
en = {direction = "input", use = "signal", domain = "vdd"}

[model]
kind = "driver"
enable = "en"
pins = ["padp", "padn"]
