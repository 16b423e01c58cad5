# bp_term schematic

import sys
from io import StringIO
from pathlib import Path

import hdl21 as h

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from common.devices import hv_nmos, hv_pmos, lv_nmos, lv_pmos, rppd  # noqa: E402
from common.level_shift import bp_ls_up  # noqa: E402
from common.netlist import flatten  # noqa: E402
from common.vdd_ok import bp_vdd_ok  # noqa: E402


@h.module
class bp_term:
    iovdd, iovss, vdd, vss, padp, padn = h.Ports(6)
    en, bias = h.Inputs(2)

    en_b, en_q, en_qb, lost, ok = h.Signals(5)
    en_h, en_hb, nand_mid = h.Signals(3)
    side_p, side_n, well = h.Signals(3)

    # Invert en in the core domain
    en_inv_p = lv_pmos(0.5)(d=en_b, g=en, s=vdd, b=vdd)
    en_inv_n = lv_nmos(0.3)(d=en_b, g=en, s=vss, b=iovss)

    # Shift up and watch vdd
    shift = bp_ls_up(iovdd=iovdd, iovss=iovss, en=en, en_b=en_b, reset=lost, q=en_q, q_b=en_qb)
    detect = bp_vdd_ok(iovdd=iovdd, iovss=iovss, vdd=vdd, arm_b=en_hb, lost=lost, ok=ok)

    # Gate drive, en_hb = not (en_q and ok)
    nand_p_q = hv_pmos(5.0)(d=en_hb, g=en_q, s=iovdd, b=iovdd)
    nand_p_ok = hv_pmos(5.0)(d=en_hb, g=ok, s=iovdd, b=iovdd)
    nand_n_q = hv_nmos(5.0)(d=en_hb, g=en_q, s=nand_mid, b=iovss)
    nand_n_ok = hv_nmos(5.0)(d=nand_mid, g=ok, s=iovss, b=iovss)
    drive_p = hv_pmos(5.0)(d=en_h, g=en_hb, s=iovdd, b=iovdd)
    drive_n = hv_nmos(2.5)(d=en_h, g=en_hb, s=iovss, b=iovss)

    # Transmission gate
    # The two PMOS share one n-well tied to their middle node, so that no pad reaches iovdd or the other pad through a well junction.
    gate_n = hv_nmos(10.0, fingers=40)(d=side_p, g=en_h, s=side_n, b=iovss)
    gate_p_p = hv_pmos(10.0, length=0.4, fingers=160)(d=well, g=en_hb, s=side_p, b=well)
    gate_p_n = hv_pmos(10.0, length=0.4, fingers=160)(d=side_n, g=en_hb, s=well, b=well)

    # Termination resistors
    r_p = rppd(10.0, 6.6, segments=4)(p=padp, n=side_p, b=iovss)
    r_n = rppd(10.0, 6.6, segments=4)(p=side_n, n=padn, b=iovss)


def write(folder: Path) -> Path:
    buffer = StringIO()
    h.netlist(bp_term, buffer, fmt="spice")
    target = folder / "bp_term.spice"
    folder.mkdir(parents=True, exist_ok=True)
    target.write_text(flatten(buffer.getvalue(), "bp_term"))
    return target


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: schematic.py OUTDIR")
    print(f"wrote {write(Path(sys.argv[1]))}")
