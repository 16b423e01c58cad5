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
    pgate, pgate_mid = h.Signals(2)

    # Transmission gate
    # The two PMOS share one n-well tied to their middle node, so that no pad reaches iovdd or the other pad through a well junction.
    gate_n = hv_nmos(10.0, fingers=40)(d=side_p, g=en_h, s=side_n, b=iovss)
    gate_p_p = hv_pmos(10.0, length=0.4, fingers=160)(d=well, g=pgate, s=side_p, b=well)
    gate_p_n = hv_pmos(10.0, length=0.4, fingers=160)(d=side_n, g=pgate, s=well, b=well)

    # PMOS gate drive: low with en high, and with en low the higher of iovdd and well
    # A pad above iovdd raises well through its PMOS, and pgate_track then lifts pgate with it, so that the PMOS on
    # the other side stays off. pgate_block opens the pull-up to iovdd once well is above iovdd, and sits in an
    # n-well of its own on pgate, so that pgate reaches iovdd through neither a channel nor a junction.
    pgate_down = hv_nmos(5.0)(d=pgate, g=en_h, s=iovss, b=iovss)
    pgate_up = hv_pmos(5.0, fingers=2)(d=pgate_mid, g=en_h, s=iovdd, b=iovdd)
    pgate_block = hv_pmos(5.0, fingers=2)(d=pgate, g=well, s=pgate_mid, b=pgate)
    pgate_track = hv_pmos(5.0)(d=pgate, g=iovdd, s=well, b=well)

    # Termination resistors
    r_p = rppd(10.0, 6.6, segments=4)(p=padp, n=side_p, b=iovss)
    r_n = rppd(10.0, 6.6, segments=4)(p=side_n, n=padn, b=iovss)


add_enable(bp_term, 5.0, 5.0, 2.5)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: schematic.py OUTDIR")
    print(f"wrote {write(bp_term, Path(sys.argv[1]))}")
