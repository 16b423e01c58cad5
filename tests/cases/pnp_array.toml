# Extraction of the pnp array test case, built by tests/test_pnp.py

kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["pnp_array"]
layout = "build/pnptest/{cell}.gds"
schematic = "tests/cases/{cell}.spice"

[[cell]]
name = "pnp_array"
ports = "e1 e2 vb iovss"
