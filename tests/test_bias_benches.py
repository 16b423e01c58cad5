# Bias benches and the unit gate

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["bias_dc", "bias_start", "bias_standby", "bias_pwrseq", "bias_share", "bias_step"]
UNIT = re.compile(r"^xunit\w* \S+ bias iovss iovss (sg13_hv_nmos w=\S+ l=\S+ ng=\d+ m=\d+)$", re.M)


def unit_of(text: str, where: str) -> str:
    found = set(UNIT.findall(text))
    if len(found) != 1:
        raise AssertionError(f"{where} holds {len(found)} unit gate sizes on the bias line, expected one")
    return found.pop()


def line_diode(schematic: Path) -> str:
    match = re.search(r"^xline bias bias iovss iovss (sg13_hv_nmos .*)$", schematic.read_text(), re.M)
    assert match, "the bp_bias schematic has no output diode xline"
    return match.group(1)


@pytest.mark.parametrize("deck", DECKS)
def test_bench_unit_equals_the_output_diode(bias_schematic, deck):
    path = ROOT / "benches" / f"{deck}.sp"
    unit = unit_of(path.read_text(), path.name)
    print(f"{deck}: {unit}")
    assert unit == line_diode(bias_schematic)


def test_two_unit_sizes_fail():
    text = ("xunit a bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1\n"
            "xunit_b b bias iovss iovss sg13_hv_nmos w=20u l=2u ng=2 m=1\n")
    with pytest.raises(AssertionError, match="2 unit gate sizes"):
        unit_of(text, "case")


def test_missing_unit_fails():
    with pytest.raises(AssertionError, match="0 unit gate sizes"):
        unit_of("vdrain drain 0 1.2\n", "case")
