# Extraction of the capacitor and matched test arrays

kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["bp_cap_case", "bp_pair_case", "bp_rppd_case"]
layout = "build/matchtest/{cell}.gds"
schematic = "tests/cases/{cell}.spice"
row = false
