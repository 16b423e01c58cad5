# Schematic that writes its netlist

import sys
from pathlib import Path

folder = Path(sys.argv[1])
folder.mkdir(parents=True, exist_ok=True)
name = folder.name
(folder / f"{name}.spice").write_text(f".subckt {name} a b\nR1 a b 1k\n.ends\n")
print(f"wrote {folder / name}.spice")
