# The gate opens after vdd falls slowly with en following it

import re
from pathlib import Path

import pytest

from bondpitch.bench.run import Job, corner_of, run

CASES = Path(__file__).parent / "cases"

# The gate passes about 1 mA with the pads 100 mV apart, and picoamperes when it is open.
ON_MA = 0.5
OFF_MA = 1e-3


def reset_by_lost(schematic: Path, folder: Path) -> Path:
    # Deliberate test bug, on a copy of the netlist: the shifter's reset is driven by lost itself instead of
    # lost_q, as before the slow-fall repair.
    text = schematic.read_text()
    planted, count = re.subn(r"^(xshift iovdd iovss en en_b )lost_q( en_q en_qb bp_ls_up)$", r"\1lost\2", text,
                             flags=re.M)
    assert count == 1, "the bp_term schematic has no shifter reset by lost_q"
    copy = folder / "bp_term_reset_by_lost.spice"
    copy.write_text(planted)
    return copy


def pad_currents(netlist: Path, corner: str, folder: Path) -> tuple[float, float]:
    job = Job(CASES / "term_vdd_fall.sp", corner_of(corner), netlist, expect={"on_ma": 1, "pad_ma": 1}, root=folder)
    figures = run(job)
    return figures["on_ma"][0], figures["pad_ma"][0]


@pytest.mark.parametrize("corner", ["tt@25", "ss@125", "ss@-40"])
def test_gate_opens_after_a_slow_fall(term_schematic, tmp_path, corner):
    before, after = pad_currents(term_schematic, corner, tmp_path)
    print(f"{corner}: {before:.3g} mA before vdd fell, {after:.3g} mA 1 us after it reached 0 V")
    assert before > ON_MA
    assert after < OFF_MA


def test_reset_by_lost_keeps_the_gate_closed(term_schematic, tmp_path):
    before, after = pad_currents(reset_by_lost(term_schematic, tmp_path), "tt@25", tmp_path)
    print(f"planted copy at tt: {after:.3g} mA 1 us after vdd reached 0 V")
    assert after > ON_MA
