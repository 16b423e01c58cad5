# Switch model with three pins

[pins]
padp = {direction = "inout", use = "signal"}
padn = {direction = "inout", use = "signal"}
en = {direction = "input", use = "signal", domain = "vdd"}
padc = {direction = "inout", use = "signal"}

[model]
kind = "switch"
enable = "en"
pins = ["padp", "padn", "padc"]
