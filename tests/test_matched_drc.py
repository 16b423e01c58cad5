# Capacitor and matched arrays against the kit

import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from bondpitch.kit.kit import kit_root
from bondpitch.kit.layers import load_layers
from bondpitch.kit.rules import load_rules
from bondpitch.layout.standalone import build_alone
from bondpitch.layout.write import write_gds
from bondpitch.stick import parse_stick
from test_compact_drc import _drc

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "matchtest"
CONFIG = "tests/cases/matched_extract.toml"
NAMES = ["cap_case", "pair_case", "rppd_case"]


@pytest.fixture(scope="module")
def kit():
    root = kit_root()
    return load_rules(root), load_layers(root)


@pytest.fixture(scope="module")
def built(kit):
    # build every case alone, routed and labelled, where the extraction configuration reads it
    rules, layers = kit
    cells = {}
    for name in NAMES:
        cell = build_alone(parse_stick(CASES / f"{name}.stick"), rules)
        gds = write_gds(cell, layers, BUILD / f"{cell.name}.gds")
        print(f"built {gds}")
        cells[name] = cell
    return cells


@pytest.mark.parametrize("name", NAMES)
def test_kit_drc_is_clean(built, name):
    cell = built[name]
    counts = _drc(BUILD / f"{cell.name}.gds", cell.name)
    print(f"{cell.name}: {sum(counts.values())} DRC errors {counts}")
    assert counts == {}


@pytest.mark.parametrize("name", NAMES)
def test_extraction_matches_the_schematic(built, name):
    cell = built[name].name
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


def test_dummy_gate_one_step_into_cnt_f_fails_drc(kit):
    rules, layers = kit
    cell = build_alone(parse_stick(CASES / "pair_case.stick"), rules)
    cell.name = "bp_pair_nudged"

    # move the left dummy gate one grid step towards its right-hand contact
    left = min(shape.box.x0 for shape in cell.shapes if shape.layer == "GatPoly" and shape.net == "iovss")
    step = rules.grid_nm
    cell.shapes = [replace(shape, box=shape.box.moved(step, 0))
                   if shape.layer == "GatPoly" and shape.box.x0 == left else shape for shape in cell.shapes]
    print(f"left dummy gate moved {step} nm to the right")
    gds = write_gds(cell, layers, BUILD / f"{cell.name}.gds")
    counts = _drc(gds, cell.name)
    print(f"{cell.name}: {counts}")
    assert set(counts) == {"Cnt.f"}
