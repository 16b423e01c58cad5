# Shared test fixtures

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = ROOT / ".venv-hdl21/bin/python"


@pytest.fixture(scope="session")
def term_schematic(tmp_path_factory) -> Path:
    if not HDL21_PYTHON.exists():
        raise AssertionError(f"{HDL21_PYTHON} is missing, so the schematic cannot be built")
    folder = tmp_path_factory.mktemp("schematic")
    print("building the bp_term schematic netlist")
    subprocess.run([str(HDL21_PYTHON), str(ROOT / "cells/bp_term/schematic.py"), str(folder)], check=True)
    return folder / "bp_term.spice"
