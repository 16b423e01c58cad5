# Capacitor and matched arrays against the kit

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/matched_extract.toml"
NAMES = ["cap_case", "pair_case", "rppd_case"]


@pytest.mark.parametrize("name", NAMES)
def test_kit_drc_is_clean(clean_tile, name):
    counts = clean_tile.of(name)
    print(f"{name}: {sum(counts.values())} DRC errors {counts}")
    assert counts == {}


@pytest.mark.parametrize("name", NAMES)
def test_extraction_matches_the_schematic(drc_cases, name):
    # reuse the GDS that the DRC tile was built from, where the extraction configuration reads it
    drc_cases[name].path()
    cell = drc_cases[name].cell
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    command = ["signoff", "extract", CONFIG, cell]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, f"signoff extract of {cell} exited with {result.returncode}"
    assert "FAIL" not in result.stdout + result.stderr
    assert f"wrote build/extracted/{cell}.spice" in result.stdout
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"


def test_dummy_gate_one_step_into_cnt_f_fails_drc(planted_tile):
    counts = planted_tile.of("pair_nudged")
    print(f"bp_pair_nudged: {counts}")
    assert set(counts) == {"Cnt.f"}
