# Bias current hand calculation

import re
from pathlib import Path

import pytest
from test_term_hand import resistor_ohm, rppd_constants

from bondpitch.bench import run as bench

ROOT = Path(__file__).resolve().parents[1]

# The design: each shunt resistor is eight rppd segments of 1 x 26.3 um, the PTAT resistor one
# segment, and the output mirror gives twice the current of side_b.
SEGMENT = (1.0, 26.3)
SHUNT_SEGMENTS = 8
MIRROR_RATIO = 2.0

# The hand figure leaves out channel-length modulation between the output diode at about 1.05 V
# and the unit gate at 1.2 V, and the rppd temperature terms between 25 and 27 C. 5 % holds those
# and still fails a factor of 2 in the resistors or the mirror.
TOLERANCE = 0.05


def hand_current_ua(vbg: float, constants: dict) -> float:
    shunt = SHUNT_SEGMENTS * resistor_ohm(*SEGMENT, constants)
    return MIRROR_RATIO * vbg / shunt * 1e6


def agrees(simulated: float, hand: float) -> bool:
    return abs(simulated / hand - 1) <= TOLERANCE


def test_hand_current_on_round_numbers():
    constants = {"sheet": 100.0, "head": 0.0, "width_offset": 0.0}
    # 8 segments of 2630 ohm make 21.04 kohm, and 1.2 V gives 57.03 uA a side
    assert hand_current_ua(1.2, constants) == pytest.approx(2 * 1.2 / 21040 * 1e6)


def test_agreement_band_edges_and_factor_of_two():
    assert agrees(100 * (1 + 0.99 * TOLERANCE), 100)
    assert agrees(100 * (1 - 0.99 * TOLERANCE), 100)
    assert not agrees(100 * (1 + 1.01 * TOLERANCE), 100)
    assert not agrees(100 * (1 - 1.01 * TOLERANCE), 100)
    assert not agrees(200, 100)
    assert not agrees(50, 100)


def test_schematic_holds_the_stated_design(bias_schematic):
    text = bias_schematic.read_text()
    body = text[text.index(".subckt bp_bias "):]
    shunts = re.findall(r"^xr_side_[ab]_\d+ .* rppd w=([\d.]+)u l=([\d.]+)u m=1$", body, re.M)
    assert len(shunts) == 2 * SHUNT_SEGMENTS
    assert {(float(w), float(l)) for w, l in shunts} == {SEGMENT}
    out = re.search(r"^xmirror_out \S+ gate iovdd iovdd sg13_hv_pmos w=([\d.]+)u", body, re.M)
    side = re.search(r"^xmirror_b \S+ gate iovdd iovdd sg13_hv_pmos w=([\d.]+)u", body, re.M)
    assert out and side
    assert float(out.group(1)) / float(side.group(1)) == MIRROR_RATIO


def test_settled_current_matches_vbg_over_r(bias_schematic, tmp_path):
    corner = bench.CORNERS["tt"]
    print("running bias_dc at tt, 25 C, iovdd 3.3 V")
    figures = bench.run(bench.Job(ROOT / "benches/bias_dc.sp", corner, bias_schematic, {"vddio": 3.3},
                                  {"iref_ua": 1, "vbg_v": 1}, tmp_path))
    simulated, vbg = figures["iref_ua"][0], figures["vbg_v"][0]
    hand = hand_current_ua(vbg, rppd_constants())
    print(f"vbg {vbg:.4f} V, hand {hand:.2f} uA, bench {simulated:.2f} uA")
    assert agrees(simulated, hand)
