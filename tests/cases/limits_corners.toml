# Corners only, with values unlike the real ones

kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.25
temp = 30
params = {vddio = 3.4}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.05
temp = 110
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddio = 2.9}
