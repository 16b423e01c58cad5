# Enable after vdd rises with en high

import dataclasses
from pathlib import Path

import pytest

from bondpitch.bench.run import Job, corner_of, run
from conftest import planted_netlist

CASES = Path(__file__).parent / "cases"

# The gate passes about 1 mA with the pads 100 mV apart, and picoamperes when it stays open.
ON_MA = 0.5


def armed_by_shifter(schematic: Path, folder: Path) -> Path:
    # Deliberate test bug, on a copy of the netlist: the detector's pull-up is armed by the shifter's
    # complement output instead of the gate drive, as in the first version of bp_term.
    return planted_netlist(schematic, folder, "bp_term_armed_by_shifter.spice",
                           r"^(xdetect iovdd iovss vdd )en_hb( lost ok lost_q bp_vdd_ok)$", r"\1en_qb\2", 1,
                           "the bp_term schematic has no detector instance armed by en_hb")


def pad_current(netlist: Path, corner: str, folder: Path, vddio: float | None = None) -> float:
    where = corner_of(corner)
    if vddio is not None:
        where = dataclasses.replace(where, vddio=vddio)
    job = Job(CASES / "term_vdd_rise.sp", where, netlist, expect={"pad_ma": 1}, root=folder)
    return run(job)["pad_ma"][0]


@pytest.mark.parametrize("corner, vddio", [("ss@-40", None), ("ss@-40", 3.6), ("ss@125", None), ("tt@25", None)])
def test_gate_closes_after_vdd_rises_with_en_high(term_schematic, tmp_path, corner, vddio):
    current = pad_current(term_schematic, corner, tmp_path, vddio)
    print(f"{corner}, iovdd {vddio or 'of the corner'}: {current:.3g} mA through the gate 40 us after vdd rose")
    assert current > ON_MA


@pytest.mark.parametrize("vddio", [pytest.param(None, marks=pytest.mark.xfail(
    strict=True, reason="listed miss: with the keeper and sense of the slow-fall repair the planted copy enables "
                        "at ss -40 C with iovdd at 3.0 V, and stays latched only at 3.6 V")), 3.6])
def test_shifter_armed_detector_stays_latched_at_ss(term_schematic, tmp_path, vddio):
    current = pad_current(armed_by_shifter(term_schematic, tmp_path), "ss@-40", tmp_path, vddio)
    print(f"planted copy at ss -40 C, iovdd {vddio or 'of the corner'}: {current:.3g} mA through the gate")
    assert current < 1e-3
