# bp_lvds_tx schematic

import sys
from pathlib import Path

import hdl21 as h

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from common.devices import bias_unit, hv_ncap, hv_nmos, hv_pmos, lv_nmos, lv_pmos, rppd_chain  # noqa: E402
from common.enable import add_enable  # noqa: E402
from common.level_shift import bp_ls_up  # noqa: E402
from common.netlist import write  # noqa: E402

# PMOS mirror fingers of 10 x 1 um, counted against the local diode's nine (50 uA)
DIODE = 9
TAIL = 630
REFERENCE = 11
AMP_TAIL = 2
# NMOS mirror fingers of 10 x 1 um, counted against the bottom diode's six (50 uA)
BOTTOM_DIODE = 6
BOTTOM = 378
BOTTOM_CASCODE = 420
# The reference and the sense resistors are made of the bias cell's 1 x 13.15 um rppd segment.
SEGMENT_WIDTH = 1.0
SEGMENT_LENGTH = 13.15
REFERENCE_SEGMENTS = 6
SENSE_SEGMENTS = 3
COMPENSATE_SEGMENTS = 12
CASCODE_BIAS_SEGMENTS = 20

# Pre-driver stages from the sizing front end (first stage Wn 1.00 um, Wp 3.32 um, effort 4.07)
STAGE_N = (1.0, 4.07, 16.6)
STAGE_P = (3.32, 13.5, 55.0)


@h.module
class bp_lvds_tx:
    iovdd, iovss, vdd, vss, padp, padn = h.Ports(6)
    c2p, en, bias = h.Inputs(3)

    en_h, en_hb = h.Signals(2)
    unit, diode, diode_mid, cascode_p, cascode_p_foot, cut_gate, cut_mid = h.Signals(7)
    top, top_mid, bottom, bottom_mid, bottom_gate, bottom_in, bottom_in_mid, cascode_n = h.Signals(8)
    sense_p, sense_n, cm, reference, reference_mid = h.Signals(5)
    amp_tail, trim, dump, compensate_mid = h.Signals(4)
    c2p_b, data_h, data_hb = h.Signals(3)
    up_p, up_n, down_p, down_n = h.Signals(4)

    # Unit gate and the standby cut, which is also its cascode
    # The cut's gate sits one unit gate and one cut above iovss, so that the unit drain stays near 1.1 V at every iovdd.
    unit_gate = bias_unit()(d=unit, g=bias, s=iovss, b=iovss)
    cut = hv_nmos(10.0, length=1.0, fingers=2)(d=diode, g=cut_gate, s=unit, b=iovss)

    # Local PMOS diode, wide-swing cascoded
    diode_main = hv_pmos(10.0, length=1.0, fingers=DIODE)(d=diode_mid, g=diode, s=iovdd, b=iovdd)
    diode_cascode = hv_pmos(10.0, length=1.0, fingers=DIODE)(d=diode, g=cascode_p, s=diode_mid, b=iovdd)

    # Cut gate bias, a copy of the diode into a unit-like gate under a cut-like gate
    cut_feed = hv_pmos(10.0, length=1.0, fingers=DIODE)(d=cut_gate, g=diode, s=iovdd, b=iovdd)
    cut_copy = hv_nmos(10.0, length=1.0, fingers=2)(d=cut_gate, g=cut_gate, s=cut_mid, b=iovss)
    unit_copy = bias_unit()(d=cut_mid, g=cut_mid, s=iovss, b=iovss)
    # A weak pull-up starts the loop, because the cut gate's own feed is a copy of the current that the cut passes.
    cut_start = hv_pmos(0.3, length=20.0)(d=cut_gate, g=en_hb, s=iovdd, b=iovdd)

    # PMOS cascode bias from a resistor, with no loop through the mirror
    cascode_p_diode = hv_pmos(2.0, length=1.0, fingers=2)(d=cascode_p, g=cascode_p, s=iovdd, b=iovdd)
    cascode_p_switch = hv_nmos(2.0)(d=cascode_p_foot, g=en_h, s=iovss, b=iovss)

    # Upper source
    top_main = hv_pmos(10.0, length=1.0, fingers=TAIL)(d=top_mid, g=diode, s=iovdd, b=iovdd)
    top_cascode = hv_pmos(10.0, length=1.0, fingers=TAIL)(d=top, g=cascode_p, s=top_mid, b=iovdd)

    # Lower source, fed by a cascoded copy into a wide-swing NMOS diode
    bottom_feed = hv_pmos(10.0, length=1.0, fingers=DIODE)(d=bottom_in_mid, g=diode, s=iovdd, b=iovdd)
    bottom_feed_cascode = hv_pmos(10.0, length=1.0, fingers=DIODE)(d=bottom_gate, g=cascode_p, s=bottom_in_mid,
                                                                  b=iovdd)
    bottom_diode = hv_nmos(10.0, length=1.0, fingers=BOTTOM_DIODE)(d=bottom_in, g=bottom_gate, s=iovss, b=iovss)
    bottom_diode_cascode = hv_nmos(10.0, length=0.5, fingers=BOTTOM_DIODE)(d=bottom_gate, g=cascode_n, s=bottom_in,
                                                                          b=iovss)
    bottom_main = hv_nmos(10.0, length=1.0, fingers=BOTTOM)(d=bottom_mid, g=bottom_gate, s=iovss, b=iovss)
    bottom_cascode = hv_nmos(10.0, length=0.5, fingers=BOTTOM_CASCODE)(d=bottom, g=cascode_n, s=bottom_mid,
                                                                      b=iovss)

    # NMOS cascode bias, a small copy into a long diode
    cascode_n_feed = hv_pmos(10.0, length=1.0, fingers=2)(d=cascode_n, g=diode, s=iovdd, b=iovdd)
    cascode_n_diode = hv_nmos(1.0, length=2.0)(d=cascode_n, g=cascode_n, s=iovss, b=iovss)

    # H-bridge
    # The upper switches see 1.40 V of gate drive and 1.6 V of source-body bias at the highest common mode.
    upper_p = hv_nmos(10.0, fingers=32)(d=top, g=up_p, s=padp, b=iovss)
    upper_n = hv_nmos(10.0, fingers=32)(d=top, g=up_n, s=padn, b=iovss)
    lower_p = hv_nmos(10.0, fingers=16)(d=padp, g=down_p, s=bottom, b=iovss)
    lower_n = hv_nmos(10.0, fingers=16)(d=padn, g=down_n, s=bottom, b=iovss)

    # Common-mode sense, switched off the pads in standby
    sense_switch_p = hv_nmos(10.0)(d=padp, g=en_h, s=sense_p, b=iovss)
    sense_switch_n = hv_nmos(10.0)(d=padn, g=en_h, s=sense_n, b=iovss)

    # Reference, a cascoded copy of the diode into rppd
    reference_main = hv_pmos(10.0, length=1.0, fingers=REFERENCE)(d=reference_mid, g=diode, s=iovdd, b=iovdd)
    reference_cascode = hv_pmos(10.0, length=1.0, fingers=REFERENCE)(d=reference, g=cascode_p, s=reference_mid,
                                                                    b=iovdd)

    # Error amplifier, a long PMOS pair into an NMOS mirror, with its output on the trim gate
    # The pair is long rather than degenerated, so that its transconductance stays low without rppd at 2.5 V.
    # The loop has two integrators, the compensated output and the pads' capacitance, so the zero of
    # compensate_r sets the phase margin.
    amp_source = hv_pmos(10.0, length=1.0, fingers=AMP_TAIL)(d=amp_tail, g=diode, s=iovdd, b=iovdd)
    pair_sense = hv_pmos(4.0, length=5.0, fingers=2)(d=dump, g=cm, s=amp_tail, b=iovdd)
    pair_ref = hv_pmos(4.0, length=5.0, fingers=2)(d=trim, g=reference, s=amp_tail, b=iovdd)
    load_dump = hv_nmos(4.0, length=4.0, fingers=2)(d=dump, g=dump, s=iovss, b=iovss)
    load_trim = hv_nmos(4.0, length=4.0, fingers=2)(d=trim, g=dump, s=iovss, b=iovss)
    compensate = hv_ncap(10.0, 10.0, fingers=8)(d=iovss, g=compensate_mid, s=iovss, b=iovss)
    trim_out = hv_nmos(6.5, length=0.5, fingers=4)(d=bottom_mid, g=trim, s=iovss, b=iovss)

    # Power-down
    park_diode = hv_pmos(1.0)(d=diode, g=en_h, s=iovdd, b=iovdd)
    park_cascode_p = hv_pmos(1.0)(d=cascode_p, g=en_h, s=iovdd, b=iovdd)
    off_cut = hv_nmos(1.0)(d=cut_gate, g=en_hb, s=iovss, b=iovss)
    off_bottom = hv_nmos(1.0)(d=bottom_gate, g=en_hb, s=iovss, b=iovss)
    off_cascode_n = hv_nmos(1.0)(d=cascode_n, g=en_hb, s=iovss, b=iovss)
    off_trim = hv_nmos(1.0)(d=trim, g=en_hb, s=iovss, b=iovss)

    # Data into iovdd
    c2p_inv_p = lv_pmos(0.5)(d=c2p_b, g=c2p, s=vdd, b=vdd)
    c2p_inv_n = lv_nmos(0.3)(d=c2p_b, g=c2p, s=vss, b=iovss)


add_enable(bp_lvds_tx, 5.0, 5.0, 2.5)

# shift the data with the enable's shifter, reset by the same detector
bp_lvds_tx.add(bp_ls_up(iovdd=bp_lvds_tx.iovdd, iovss=bp_lvds_tx.iovss, en=bp_lvds_tx.c2p, en_b=bp_lvds_tx.c2p_b,
                        reset=bp_lvds_tx.lost_q, q=bp_lvds_tx.data_h, q_b=bp_lvds_tx.data_hb), name="data_shift")


def chain(module, name: str, start: str, end: str, segments: int) -> None:
    rppd_chain(module, name, start, end, segments, SEGMENT_WIDTH, SEGMENT_LENGTH)


def split(width: float) -> tuple[float, int]:
    # fingers of at most 10 um that make up a width
    fingers = -(-round(width * 100) // 1000)
    return round(width / fingers, 2), fingers


def predriver(module, name: str, data: str, out: str, fall: float) -> None:
    # NOR of the data and en_hb, then two inverters, so the switch gate is low in standby
    # The last stage's pull-down is narrowed by fall, so a switch turns on faster than its partner turns off.
    m = module
    first, second, middle = (m.add(h.Signal(name=f"{name}_{suffix}")) for suffix in ("first", "second", "nor"))
    stages = [
        (hv_pmos, STAGE_P[0] * 2, middle, getattr(m, data), m.iovdd, "nor_p_data"),
        (hv_pmos, STAGE_P[0] * 2, first, m.en_hb, middle, "nor_p_en"),
        (hv_nmos, STAGE_N[0], first, getattr(m, data), m.iovss, "nor_n_data"),
        (hv_nmos, STAGE_N[0], first, m.en_hb, m.iovss, "nor_n_en"),
        (hv_pmos, STAGE_P[1], second, first, m.iovdd, "two_p"),
        (hv_nmos, STAGE_N[1], second, first, m.iovss, "two_n"),
        (hv_pmos, STAGE_P[2], getattr(m, out), second, m.iovdd, "three_p"),
        (hv_nmos, STAGE_N[2] * fall, getattr(m, out), second, m.iovss, "three_n"),
    ]
    for device, width, drain, gate, source, suffix in stages:
        finger, fingers = split(width)
        body = m.iovdd if device is hv_pmos else m.iovss
        m.add(device(finger, fingers=fingers)(d=drain, g=gate, s=source, b=body), name=f"{name}_{suffix}")


chain(bp_lvds_tx, "cascode_p", "cascode_p", "cascode_p_foot", CASCODE_BIAS_SEGMENTS)
chain(bp_lvds_tx, "reference", "reference", "iovss", REFERENCE_SEGMENTS)
chain(bp_lvds_tx, "sense_p", "sense_p", "cm", SENSE_SEGMENTS)
chain(bp_lvds_tx, "sense_n", "sense_n", "cm", SENSE_SEGMENTS)
chain(bp_lvds_tx, "compensate", "trim", "compensate_mid", COMPENSATE_SEGMENTS)

predriver(bp_lvds_tx, "drive_up_p", "data_hb", "up_p", 0.5)
predriver(bp_lvds_tx, "drive_up_n", "data_h", "up_n", 0.5)
predriver(bp_lvds_tx, "drive_down_p", "data_h", "down_p", 0.25)
predriver(bp_lvds_tx, "drive_down_n", "data_hb", "down_n", 0.25)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: schematic.py OUTDIR")
    print(f"wrote {write(bp_lvds_tx, Path(sys.argv[1]))}")
