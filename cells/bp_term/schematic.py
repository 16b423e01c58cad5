# bp_term schematic

import sys
from pathlib import Path

import hdl21 as h

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from common.devices import hv_nmos, hv_pmos, rppd  # noqa: E402
from common.enable import add_enable  # noqa: E402
from common.netlist import write  # noqa: E402


@h.module
class bp_term:
    iovdd, iovss, vdd, vss, padp, padn = h.Ports(6)
    en, bias = h.Inputs(2)

    en_h, en_hb = h.Signals(2)
    side_p, side_n, well = h.Signals(3)

    # Transmission gate
    # The two PMOS share one n-well tied to their middle node, so that no pad reaches iovdd or the other pad through a well junction.
    gate_n = hv_nmos(10.0, fingers=40)(d=side_p, g=en_h, s=side_n, b=iovss)
    gate_p_p = hv_pmos(10.0, length=0.4, fingers=160)(d=well, g=en_hb, s=side_p, b=well)
    gate_p_n = hv_pmos(10.0, length=0.4, fingers=160)(d=side_n, g=en_hb, s=well, b=well)

    # Termination resistors
    r_p = rppd(10.0, 6.6, segments=4)(p=padp, n=side_p, b=iovss)
    r_n = rppd(10.0, 6.6, segments=4)(p=side_n, n=padn, b=iovss)


add_enable(bp_term, 5.0, 5.0, 2.5)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: schematic.py OUTDIR")
    print(f"wrote {write(bp_term, Path(sys.argv[1]))}")
