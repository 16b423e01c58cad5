# The gate opens after vdd falls with en following it

from pathlib import Path

import pytest

from bondpitch.bench.detector import DECKS, TRIP
from bondpitch.bench.run import Job, corner_of, run
from conftest import planted_netlist

CASES = Path(__file__).parent / "cases"

# The gate passes about 1 mA with the pads 100 mV apart, and nanoamperes when it is open.
ON_MA = 0.5
OFF_MA = 1e-3
FIGURES = {"on_ma": 1, "pad_ma": 1, "crossings": 1}

# The falling trip lies about 170 mV below the rising one at tt, and about 20 mV with the earlier sizes.
HYSTERESIS_V = 0.1


def reset_by_lost(schematic: Path, folder: Path) -> Path:
    # Deliberate test bug, on a copy of the netlist: the shifter's reset is driven by lost itself instead of
    # lost_q, as before the slow-fall repair.
    return planted_netlist(schematic, folder, "bp_term_reset_by_lost.spice",
                           r"^(xshift iovdd iovss en en_b )lost_q( en_q en_qb bp_ls_up)$", r"\1lost\2", 1,
                           "the bp_term schematic has no shifter reset by lost_q")


def weak_keeper(schematic: Path, folder: Path) -> Path:
    # Deliberate test bug, on a copy of the netlist: the sense device and the high keeper of the detector take
    # their sizes from before the slow-fall repair, with which the keeper is weaker than the pull-up.
    sense = planted_netlist(schematic, folder, "bp_term_weak_sense.spice",
                            r"^(xsense lost vdd iovss iovss sg13_hv_nmos w=)0\.9u", r"\g<1>0.3u", 1,
                            "the bp_term schematic has no 0.9 um sense device")
    return planted_netlist(sense, folder, "bp_term_weak_keeper.spice",
                           r"^(xkeep_high lost ok iovdd iovdd sg13_hv_pmos w=0\.3u l=)1\.6u", r"\g<1>5u", 1,
                           "the bp_term schematic has no 1.6 um high keeper")


def fall(netlist: Path, corner: str, seconds: float, common: float, folder: Path) -> dict:
    job = Job(CASES / "term_vdd_fall.sp", corner_of(corner), netlist, at={"fall": seconds, "cm": common},
              expect=FIGURES, root=folder)
    figures = {name: values[0] for name, values in run(job).items()}
    print(f"{corner}, vdd falls in {seconds:g} s, pads about {common} V: {figures['on_ma']:.3g} mA before, "
          f"{figures['pad_ma']:.3g} mA 1 us after vdd reached 0 V, en_h crossed half of iovdd "
          f"{figures['crossings']:g} times")
    return figures


def trip_points(netlist: Path, corner: str, folder: Path) -> tuple[float, float]:
    job = Job(DECKS / "vdd_ok_trip.sp", corner_of(corner), netlist, expect=TRIP, root=folder)
    figures = run(job)
    rise, fall = figures["rise_trip_v"][0], figures["fall_trip_v"][0]
    print(f"{corner}: lost falls at vdd {rise:.3f} V as vdd rises and rises at {fall:.3f} V as it falls")
    return rise, fall


@pytest.mark.parametrize("corner, seconds, common", [
    ("tt@25", 10e-9, 1.2), ("tt@25", 1e-6, 1.2), ("tt@25", 10e-6, 1.2), ("tt@25", 100e-6, 1.2), ("tt@25", 1e-3, 1.2),
    ("ss@125", 100e-6, 1.2), ("ss@-40", 100e-6, 1.2), ("sf@-40", 100e-6, 1.2), ("sf@125", 100e-6, 1.2),
    ("tt@25", 100e-6, 0.05), ("ss@-40", 100e-6, 0.05)])
def test_gate_opens_once_after_a_fall(term_schematic, tmp_path, corner, seconds, common):
    figures = fall(term_schematic, corner, seconds, common, tmp_path)
    assert figures["on_ma"] > ON_MA
    assert figures["pad_ma"] < OFF_MA
    assert figures["crossings"] == 1


def test_reset_by_lost_does_not_switch_the_gate_drive_once(term_schematic, tmp_path):
    figures = fall(reset_by_lost(term_schematic, tmp_path), "ss@125", 100e-6, 1.2, tmp_path)
    assert figures["crossings"] != 1


@pytest.mark.parametrize("corner", ["tt@25", "ss@-40"])
def test_detector_trips_with_hysteresis(term_schematic, tmp_path, corner):
    rise, fall = trip_points(term_schematic, corner, tmp_path)
    assert rise - fall > HYSTERESIS_V


def test_weak_keeper_leaves_no_hysteresis(term_schematic, tmp_path):
    rise, fall = trip_points(weak_keeper(term_schematic, tmp_path), "tt@25", tmp_path)
    assert rise - fall < HYSTERESIS_V
