# Driver pin capacitance

import math
import os
from pathlib import Path

import pytest
from test_characterise import liberty_capacitance, newer, trapezoid

from bondpitch.bench import characterise
from bondpitch.bench.run import Job, run_many

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NETLIST = ROOT / "build" / "bp_lvds_tx" / "bp_lvds_tx.spice"
LIBERTY = ROOT / "build" / "lib" / "bp_lvds_tx_tt.lib"
PINS = ["padp", "padn", "c2p", "en", "bias"]


def schematic() -> Path:
    if not NETLIST.is_file():
        message = f"{NETLIST} is missing; run make library first"
        if os.environ.get("CI"):
            pytest.fail(message)
        pytest.skip(message)
    return NETLIST


@pytest.fixture(scope="module")
def pin_figures(tmp_path_factory) -> tuple[dict, dict]:
    netlist = schematic()
    tt = next(corner for corner in characterise.spec_corners() if corner.name == "tt")

    # take the charge figures that characterisation wrote from this netlist
    charge = liberty_capacitance(LIBERTY, "bp_lvds_tx_tt", "bp_lvds_tx", PINS)
    newer(LIBERTY, netlist)

    expect = {"padp_ac_pf": 1, "padn_ac_pf": 1, "bias_ac_pf": 1, "c2p_fraction": 11, "c2p_ac_pf": 11,
              "en_fraction": 11, "en_ac_pf": 11}
    print(f"running tx_pin_cap_ac.sp at tt on {netlist}")
    root = tmp_path_factory.mktemp("tx_pin_cap_ac")
    ac = run_many([Job(CASES / "tx_pin_cap_ac.sp", tt, netlist, expect=expect, root=root)], workers=1)[0]
    return charge, ac


def test_driver_pins_match_ac_analysis(pin_figures):
    charge, ac = pin_figures

    # compare the pads and the line at the middle of their charge steps
    for pin in ("padp", "padn", "bias"):
        measured = ac[f"{pin}_ac_pf"][0]
        print(f"{pin}: {charge[pin]:.5f} pF by charge, {measured:.5f} pF by AC at 1 MHz")
        assert math.isclose(charge[pin], measured, rel_tol=0.10), f"{pin} {charge[pin]} pF against {measured} pF"


# Listed miss for en: since the slow-fall repair the AC sample at en = 0.72 V lies at the enable shifter's
# switching point, where the linearised input reads 77 fF against 9.3 fF before, and it lifts the average to
# 15.6 fF against 11.1 fF by charge (ratio 0.71).
@pytest.mark.parametrize("pin", ["c2p", pytest.param("en", marks=pytest.mark.xfail(
    strict=True, reason="listed miss: the AC sample at the enable shifter's switching point lifts the average"))])
def test_driver_logic_pins_match_ac_analysis(pin_figures, pin):
    charge, ac = pin_figures

    # average over the swing
    # As for bp_term's en, the AC samples miss the charge that the level shifter couples back when it snaps
    # over, so the charge figure reads above the average. The band of 0.75 to 1.5 fails a factor of 2.
    fractions, values = ac[f"{pin}_fraction"], ac[f"{pin}_ac_pf"]
    assert fractions[0] == 0 and fractions[-1] == 1
    average = trapezoid(fractions, values)
    ratio = charge[pin] / average
    print(f"{pin}: {charge[pin] * 1000:.2f} fF by charge, {average * 1000:.2f} fF by AC over 0 to vdd, "
          f"ratio {ratio:.3f}")
    assert 0.75 <= ratio <= 1.5, f"{pin} {charge[pin]} pF against {average} pF"
