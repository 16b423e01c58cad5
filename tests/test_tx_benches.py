# tx_share and tx_pwrseq decks on stand-ins

import re
from pathlib import Path

import pytest

from bondpitch.bench.run import BenchError, Job, corner_of, run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SHARE = ROOT / "benches" / "tx_share.sp"
PWRSEQ = ROOT / "benches" / "tx_pwrseq.sp"
SHARE_STAND_IN = CASES / "tx_share_standin.spice"
PWRSEQ_STAND_IN = CASES / "tx_pwrseq_standin.spice"

# stand-in tail and sense resistor
TAIL_MA = 3.4
PEAK_MA = 0.1
DIP_MA = 0.2
SENSE_KOHM = 20.0
# stand-in iovdd current, 1 nA a volt at the tt corner's 3.3 V
RAIL_UA = 3.3e-3


def stand_in(source: Path, folder: Path, **values: str) -> Path:
    # copy a stand-in with other parameter defaults
    text = source.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text)
        assert count == 1, f"{source.name} should hold one default of {name}"
    path = folder / source.name
    path.write_text(text)
    return path


def share_figures(folder: Path, **values: str) -> dict:
    netlist = stand_in(SHARE_STAND_IN, folder, **values)
    print(f"running tx_share on the stand-in with {values}")
    return run(Job(SHARE, corner_of("tt"), netlist, expect={"tail_ma": 2, "sense_kohm": 1}, root=folder))


def pwrseq_figures(folder: Path, **values: str) -> dict:
    netlist = stand_in(PWRSEQ_STAND_IN, folder, **values)
    print(f"running tx_pwrseq on the stand-in with {values}")
    return run(Job(PWRSEQ, corner_of("tt"), netlist, expect={"iovdd_ua": 5}, root=folder))


@pytest.mark.parametrize("peak_at, dip_at", [("2u", "3.5u"), ("3.5u", "2u")])
def test_share_reads_the_least_and_greatest_tail_in_either_order(tmp_path, peak_at, dip_at):
    figures = share_figures(tmp_path, peak_at=peak_at, dip_at=dip_at)
    print(figures)
    assert figures["sense_kohm"][0] == pytest.approx(SENSE_KOHM, rel=1e-4)
    least, greatest = figures["tail_ma"]
    assert least == pytest.approx(TAIL_MA - DIP_MA, rel=1e-4)
    assert greatest == pytest.approx(TAIL_MA + PEAK_MA, rel=1e-4)


def test_share_reads_a_peak_just_before_the_load_changes(tmp_path):
    figures = share_figures(tmp_path, peak_at="4.42u", dip_at="2u")
    print(figures)
    assert figures["tail_ma"][1] == pytest.approx(TAIL_MA + PEAK_MA, rel=1e-4)


def test_share_leaves_out_a_peak_after_the_load_changes(tmp_path):
    figures = share_figures(tmp_path, peak_at="4.52u", dip_at="2u")
    print(figures)
    assert figures["tail_ma"][1] == pytest.approx(TAIL_MA, rel=1e-4)


def test_share_without_the_driver_fails(tmp_path):
    netlist = tmp_path / "bias_only.spice"
    text = SHARE_STAND_IN.read_text()
    netlist.write_text(text[: text.index("* A tail of")])
    with pytest.raises(BenchError):
        run(Job(SHARE, corner_of("tt"), netlist, expect={"tail_ma": 2}, root=tmp_path))


def test_pwrseq_reads_every_case(tmp_path):
    figures = pwrseq_figures(tmp_path)
    print(figures)
    loss, slow_loss, fast, middle, slow = figures["iovdd_ua"]
    assert loss == pytest.approx(RAIL_UA, rel=1e-3)
    assert slow_loss == pytest.approx(RAIL_UA, rel=1e-3)
    assert fast == pytest.approx(RAIL_UA, rel=1e-3)
    assert middle == pytest.approx(RAIL_UA / 2, rel=1e-2)
    assert slow == pytest.approx(RAIL_UA, rel=1e-3)


def test_pwrseq_driver_that_never_ran_fails(tmp_path):
    with pytest.raises(BenchError, match="not running before vdd fell"):
        pwrseq_figures(tmp_path, tail="0")


def test_pwrseq_driver_that_keeps_its_tail_fails(tmp_path):
    with pytest.raises(BenchError, match="still drove its load"):
        pwrseq_figures(tmp_path, follow="0")
