# bp_bias schematic

import sys
from pathlib import Path

import hdl21 as h

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from common.devices import bias_unit, hv_ncap, hv_nmos, hv_pmos, pnp_mpa, rppd_chain  # noqa: E402
from common.enable import add_enable  # noqa: E402
from common.netlist import write  # noqa: E402

# The core resistors are rows of 1 x 13.15 um rppd segments, two matched segments a row between dummies.
SEGMENT_WIDTH = 1.0
SEGMENT_LENGTH = 13.15
SHUNT_SEGMENTS = 16
PTAT_SEGMENTS = 2


@h.module
class bp_bias:
    iovdd, iovss, vdd, vss = h.Ports(4)
    en = h.Input()
    bias = h.Output()

    en_h, en_hb = h.Signals(2)
    gate, side_a, side_b, emitter_b, tail, amp, mirror = h.Signals(7)
    kick, kick_mirror, kick_foot = h.Signals(3)

    # PMOS mirror
    # side_a takes 6 units against 5 on side_b, so that at currents too low for the diodes the amplifier still raises the current.
    mirror_in = hv_pmos(8.0, length=4.0, fingers=5)(d=gate, g=gate, s=iovdd, b=iovdd)
    mirror_a = hv_pmos(8.0, length=4.0, fingers=6)(d=side_a, g=gate, s=iovdd, b=iovdd)
    mirror_b = hv_pmos(8.0, length=4.0, fingers=5)(d=side_b, g=gate, s=iovdd, b=iovdd)
    mirror_out = hv_pmos(8.0, length=4.0, fingers=10)(d=bias, g=gate, s=iovdd, b=iovdd)
    mirror_tail = hv_pmos(8.0, length=4.0, fingers=2)(d=tail, g=gate, s=iovdd, b=iovdd)
    drive = hv_nmos(10.0, length=2.0, fingers=2)(d=gate, g=amp, s=iovss, b=iovss)

    # Bandgap core, one unit against eight
    q_a = pnp_mpa(1.0, 2.0, 1)(c=iovss, b=iovss, e=side_a)
    q_b = pnp_mpa(1.0, 2.0, 8)(c=iovss, b=iovss, e=emitter_b)
    # the ring of 16 dummy units round the 3 x 3 array, emitter on the base
    q_dummy = pnp_mpa(1.0, 2.0, 16)(c=iovss, b=iovss, e=iovss)

    # Amplifier, PMOS pair into an NMOS mirror
    # The pair and the loads are sized for offset, which V_BG carries about nine times. Both are in common centroid
    # with end dummies, which are off devices on the output nodes.
    amp_a = hv_pmos(4.0, length=4.0, fingers=8)(d=mirror, g=side_a, s=tail, b=iovdd)
    amp_b = hv_pmos(4.0, length=4.0, fingers=8)(d=amp, g=side_b, s=tail, b=iovdd)
    amp_dummy = hv_pmos(4.0, length=4.0, fingers=8)(d=mirror, g=iovdd, s=iovdd, b=iovdd)
    load_a = hv_nmos(4.0, length=8.0, fingers=2)(d=mirror, g=mirror, s=iovss, b=iovss)
    load_b = hv_nmos(4.0, length=8.0, fingers=2)(d=amp, g=mirror, s=iovss, b=iovss)
    load_dummy_a = hv_nmos(4.0, length=8.0, fingers=2)(d=mirror, g=iovss, s=iovss, b=iovss)
    load_dummy_b = hv_nmos(4.0, length=8.0, fingers=2)(d=amp, g=iovss, s=iovss, b=iovss)
    # The larger pair raised the loop's unity-gain frequency, so the compensation grew from 9 to 27 fingers.
    compensate = hv_ncap(10.0, 10.0, fingers=27)(d=iovss, g=amp, s=iovss, b=iovss)

    # Output diode and line decoupling
    line = bias_unit()(d=bias, g=bias, s=iovss, b=iovss)
    decouple = hv_ncap(10.0, 10.0, fingers=9)(d=iovss, g=bias, s=iovss, b=iovss)

    # Start-up, kick is high while the line is low
    # The sense PMOS runs from vdd, so that with the line up its gate drive is under 0.4 V and it draws nothing.
    sense_p = hv_pmos(0.3, length=2.0)(d=kick, g=bias, s=vdd, b=vdd)
    sense_n = hv_nmos(1.0, length=1.0)(d=kick, g=bias, s=iovss, b=iovss)
    kick_n = hv_nmos(0.3, length=1.0)(d=kick_mirror, g=kick, s=kick_foot, b=iovss)
    kick_en = hv_nmos(1.0)(d=kick_foot, g=en_h, s=iovss, b=iovss)
    kick_in = hv_pmos(2.0, length=1.0)(d=kick_mirror, g=kick_mirror, s=iovdd, b=iovdd)
    kick_out = hv_pmos(2.0, length=1.0)(d=amp, g=kick_mirror, s=iovdd, b=iovdd)

    # Power-down
    off_gate = hv_pmos(1.0)(d=gate, g=en_h, s=iovdd, b=iovdd)
    off_amp = hv_nmos(1.0)(d=amp, g=en_hb, s=iovss, b=iovss)
    off_line = hv_nmos(1.0)(d=bias, g=en_hb, s=iovss, b=iovss)


add_enable(bp_bias, 2.0, 2.0, 1.0)


def chain(module, name: str, start: str, end: str, segments: int) -> None:
    rppd_chain(module, name, start, end, segments, SEGMENT_WIDTH, SEGMENT_LENGTH)


chain(bp_bias, "side_a", "side_a", "iovss", SHUNT_SEGMENTS)
chain(bp_bias, "side_b", "side_b", "iovss", SHUNT_SEGMENTS)
chain(bp_bias, "ptat", "side_b", "emitter_b", PTAT_SEGMENTS)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: schematic.py OUTDIR")
    print(f"wrote {write(bp_bias, Path(sys.argv[1]))}")
