# Shared test fixtures

import os
import subprocess
from pathlib import Path

import pytest

from drc_cases import BUILD, CLEAN, PLANTED, build_cases
from drc_tile import run_tile

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = ROOT / ".venv-hdl21/bin/python"
EXTRACTED = ROOT / "build" / "extracted"


def build_schematic(cell: str, folder: Path) -> Path:
    if not HDL21_PYTHON.exists():
        raise AssertionError(f"{HDL21_PYTHON} is missing, so the schematic cannot be built")
    print(f"building the {cell} schematic netlist")
    subprocess.run([str(HDL21_PYTHON), str(ROOT / f"cells/{cell}/schematic.py"), str(folder)], check=True)
    return folder / f"{cell}.spice"


@pytest.fixture(scope="session")
def term_schematic(tmp_path_factory) -> Path:
    return build_schematic("bp_term", tmp_path_factory.mktemp("schematic"))


@pytest.fixture(scope="session")
def bias_schematic(tmp_path_factory) -> Path:
    return build_schematic("bp_bias", tmp_path_factory.mktemp("bias_schematic"))


def extracted_netlist(cell: str, folder: Path = EXTRACTED) -> Path:
    # make test runs make extract before the tests, so in CI a missing netlist is a failure
    netlist = folder / f"{cell}.spice"
    if not netlist.is_file():
        message = f"{netlist} is missing; run make extract first"
        if os.environ.get("CI"):
            pytest.fail(message)
        pytest.skip(message)
    print(f"taking the extracted {cell} netlist {netlist}")
    return netlist


@pytest.fixture(scope="session")
def bias_extracted() -> Path:
    return extracted_netlist("bp_bias")


@pytest.fixture(scope="session")
def drc_cases():
    return build_cases(CLEAN | PLANTED)


@pytest.fixture(scope="session")
def clean_tile(drc_cases):
    return run_tile("bp_drc_clean", list(CLEAN), drc_cases, BUILD / "drctile")


@pytest.fixture(scope="session")
def planted_tile(drc_cases):
    return run_tile("bp_drc_planted", list(PLANTED), drc_cases, BUILD / "drctile")
