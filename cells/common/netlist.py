# Schematic netlist text

import re
from io import StringIO
from pathlib import Path

import hdl21 as h


def flatten(text: str, cell: str, source: str = "") -> str:
    # Rejoin continuation lines and drop the quotes around values, because Magic and netgen write one instance per line with plain numbers.
    joined = re.sub(r"\n\+\s*", " ", text)
    lines = [f"* {cell} schematic netlist from {source or f'cells/{cell}/schematic.py'}"]
    for line in joined.splitlines():
        line = re.sub(r"\s+", " ", re.sub(r"'([^']*)'", r"\1", line)).strip()
        if not line or line.startswith("*"):
            continue
        if line.upper().startswith(".SUBCKT"):
            lines.extend(["", ".subckt" + line[7:]])
        elif line.upper().startswith(".ENDS"):
            lines.append(".ends")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def write(module: h.Module, folder: Path) -> Path:
    buffer = StringIO()
    h.netlist(module, buffer, fmt="spice")
    target = folder / f"{module.name}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    target.write_text(flatten(buffer.getvalue(), module.name))
    return target
