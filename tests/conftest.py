# Shared test fixtures

import os
import re
import subprocess
from pathlib import Path

import pytest

from bondpitch.views import datasheet
from drc_cases import BUILD, CLEAN, PLANTED, TILE, sources_digest
from drc_tile import read_cases, read_run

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


@pytest.fixture(scope="session")
def tx_schematic(tmp_path_factory) -> Path:
    return build_schematic("bp_lvds_tx", tmp_path_factory.mktemp("tx_schematic"))


def planted_netlist(netlist: Path, folder: Path, name: str, pattern: str, replacement: str, count: int,
                    missing: str) -> Path:
    # copy a netlist with a deliberate test bug, refusing one whose lines no longer match the pattern
    planted, found = re.subn(pattern, replacement, netlist.read_text(), flags=re.M)
    assert found == count, missing
    copy = folder / name
    copy.write_text(planted)
    return copy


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


# Signoff's figures
# make test runs signoff before pytest, so a test that needs a figure that signoff simulated reads
# it from signoff's values instead of simulating it again.

def place(where: str) -> tuple:
    name, *settings = where.split()
    return name, tuple(sorted((key, float(value)) for key, value in (setting.split("=") for setting in settings)))


def signoff_values(row: str, where: str) -> list[float]:
    if not datasheet.SIGNOFF_VALUES.exists():
        pytest.fail(f"{datasheet.SIGNOFF_VALUES} is missing; run signoff run signoff/bondpitch.toml first")
    values = [value.value for value in datasheet.read_signoff(datasheet.SIGNOFF_VALUES)
              if value.row == row and place(value.where) == place(where)]
    print(f"signoff's {row} at {where}: " + ", ".join(f"{value:g}" for value in values))
    return values


@pytest.hookimpl(optionalhook=True)
def pytest_xdist_auto_num_workers(config) -> int:
    # take the cores that taskset leaves this process, which os.cpu_count ignores
    return len(os.sched_getaffinity(0))


# Kit DRC tile
# make drc-tiles builds the cases and runs the deck on their one tile before pytest, and the tests
# read its records, because session fixtures run once in every xdist worker.
TILES = BUILD / "drctile"


@pytest.fixture(scope="session")
def drc_sources() -> str:
    return sources_digest()


@pytest.fixture(scope="session")
def drc_cases(drc_sources):
    return read_cases(list(CLEAN | PLANTED), TILES / "cases.json", drc_sources)


@pytest.fixture(scope="session")
def drc_tile(drc_sources):
    return read_run(TILE, TILES / f"{TILE}.json", drc_sources)


@pytest.fixture(scope="session")
def clean_tile(drc_tile):
    return drc_tile.part(CLEAN, "clean")


@pytest.fixture(scope="session")
def planted_tile(drc_tile):
    return drc_tile.part(PLANTED, "planted")
