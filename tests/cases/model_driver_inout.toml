# Driver model whose pads are inout

[pins]
padp = {direction = "inout", use = "signal"}
padn = {direction = "output", use = "signal"}
c2p = {direction = "input", use = "signal", domain = "vdd"}
en = {direction = "input", use = "signal", domain = "vdd"}

[model]
kind = "driver"
enable = "en"
input = "c2p"
pins = ["padp", "padn"]
