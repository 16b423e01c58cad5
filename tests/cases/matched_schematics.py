# Schematics of the capacitor and matched test arrays

import sys
from io import StringIO
from pathlib import Path

import hdl21 as h

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "cells"))

from common.devices import hv_ncap, hv_nmos, hv_pcap, rppd  # noqa: E402
from common.netlist import flatten  # noqa: E402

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


def main(folder: Path):
    folder.mkdir(parents=True, exist_ok=True)
    for module in (bp_cap_case, bp_pair_case, bp_rppd_case):
        buffer = StringIO()
        h.netlist(module, buffer, fmt="spice")
        target = folder / f"{module.name}.spice"
        target.write_text(flatten(buffer.getvalue(), module.name, "tests/cases/matched_schematics.py"))
        print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: matched_schematics.py FOLDER")
    main(Path(sys.argv[1]))
