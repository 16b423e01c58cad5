# Schematics of the capacitor and matched test arrays

import re
import sys
from io import StringIO
from pathlib import Path

import hdl21 as h

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "cells"))

from common.devices import hv_ncap, hv_nmos, hv_pcap, rppd  # noqa: E402

# The dummies of the arrays are shorted on iovss, and LVS drops shorted dummies, so no schematic here holds them.


@h.module
class bp_cap_case:
    iovdd, iovss, bias = h.Ports(3)

    # Decouple bias to both supplies
    n = hv_ncap(5.0, 8.0, fingers=2)(d=iovss, g=bias, s=iovss, b=iovss)
    p = hv_pcap(5.0, 8.0, fingers=2)(d=iovdd, g=bias, s=iovdd, b=iovdd)


@h.module
class bp_pair_case:
    iovss, g, da, db = h.Ports(4)

    # Mirror load, four fingers a side
    a = hv_nmos(2.0, length=1.0, fingers=4)(d=da, g=g, s=iovss, b=iovss)
    b = hv_nmos(2.0, length=1.0, fingers=4)(d=db, g=g, s=iovss, b=iovss)


@h.module
class bp_rppd_case:
    iovss, a1, a2, b1, b2 = h.Ports(5)

    # Two resistors of two parallel segments
    a = rppd(1.0, 4.0, segments=2)(p=a1, n=a2, b=iovss)
    b = rppd(1.0, 4.0, segments=2)(p=b1, n=b2, b=iovss)


def flatten(name: str, text: str) -> str:
    # write one instance per line with plain numbers, as the extracted netlists have them
    joined = re.sub(r"\n\+\s*", " ", text)
    lines = [f"* {name} schematic netlist from tests/cases/matched_schematics.py"]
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


def main(folder: Path):
    folder.mkdir(parents=True, exist_ok=True)
    for module in (bp_cap_case, bp_pair_case, bp_rppd_case):
        buffer = StringIO()
        h.netlist(module, buffer, fmt="spice")
        target = folder / f"{module.name}.spice"
        target.write_text(flatten(module.name, buffer.getvalue()))
        print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: matched_schematics.py FOLDER")
    main(Path(sys.argv[1]))
