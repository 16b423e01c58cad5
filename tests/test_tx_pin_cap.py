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


def test_driver_pins_match_ac_analysis(tmp_path):
    netlist = schematic()
    tt = next(corner for corner in characterise.spec_corners() if corner.name == "tt")

    # take the charge figures that characterisation wrote from this netlist
    charge = liberty_capacitance(LIBERTY, "bp_lvds_tx_tt", "bp_lvds_tx", PINS)
    newer(LIBERTY, netlist)

    expect = {"padp_ac_pf": 1, "padn_ac_pf": 1, "bias_ac_pf": 1, "c2p_fraction": 11, "c2p_ac_pf": 11,
              "en_fraction": 11, "en_ac_pf": 11}
    print(f"running tx_pin_cap_ac.sp at tt on {netlist}")
    ac = run_many([Job(CASES / "tx_pin_cap_ac.sp", tt, netlist, expect=expect, root=tmp_path)], workers=1)[0]

    # compare the pads and the line at the middle of their charge steps
    for pin in ("padp", "padn", "bias"):
        measured = ac[f"{pin}_ac_pf"][0]
        print(f"{pin}: {charge[pin]:.5f} pF by charge, {measured:.5f} pF by AC at 1 MHz")
        assert math.isclose(charge[pin], measured, rel_tol=0.10), f"{pin} {charge[pin]} pF against {measured} pF"

    # average c2p and en over their swing
    # As for bp_term's en, the AC samples miss the charge that the level shifter couples back when it snaps
    # over, so the charge figure reads above the average. The band of 0.75 to 1.5 fails a factor of 2.
    for pin in ("c2p", "en"):
        fractions, values = ac[f"{pin}_fraction"], ac[f"{pin}_ac_pf"]
        assert fractions[0] == 0 and fractions[-1] == 1
        average = trapezoid(fractions, values)
        ratio = charge[pin] / average
        print(f"{pin}: {charge[pin] * 1000:.2f} fF by charge, {average * 1000:.2f} fF by AC over 0 to vdd, "
              f"ratio {ratio:.3f}")
        assert 0.75 <= ratio <= 1.5, f"{pin} {charge[pin]} pF against {average} pF"
