# The gate opens after vdd falls slowly with en following it

from pathlib import Path

import pytest

from bondpitch.bench.run import Job, corner_of, run

CASES = Path(__file__).parent / "cases"

# The gate passes about 1 mA with the pads 100 mV apart, and picoamperes when it is open.
ON_MA = 0.5
OFF_MA = 1e-3


def pad_currents(netlist: Path, corner: str, folder: Path) -> tuple[float, float]:
    job = Job(CASES / "term_vdd_fall.sp", corner_of(corner), netlist, expect={"on_ma": 1, "pad_ma": 1}, root=folder)
    figures = run(job)
    return figures["on_ma"][0], figures["pad_ma"][0]


# Listed miss: the enable block of cells/common settles with lost near 0.9 V on a slow fall, so the gate stays on
# (the pending rows term_vdd_loss and bias_vdd_loss).
@pytest.mark.xfail(strict=True, reason="the enable block does not trip on a slow loss of vdd (signoff/pending)")
@pytest.mark.parametrize("corner", ["tt@25", "ss@125", "ss@-40"])
def test_gate_opens_after_a_slow_fall(term_schematic, tmp_path, corner):
    before, after = pad_currents(term_schematic, corner, tmp_path)
    print(f"{corner}: {before:.3g} mA before vdd fell, {after:.3g} mA 1 us after it reached 0 V")
    assert before > ON_MA
    assert after < OFF_MA
