# Compactor kit DRC

import os
import subprocess
from pathlib import Path

import pytest

from bondpitch.kit.layers import load_layers
from bondpitch.kit.rules import load_rules
from bondpitch.layout.compact import compact
from bondpitch.layout.write import write_gds
from bondpitch.stick import parse_stick

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name", ["hv_pair", "lv_pair", "rppd", "mixed"])
def test_kit_drc_is_clean(clean_tile, name):
    counts = clean_tile.of(name)
    print(f"{name}: {sum(counts.values())} DRC errors {counts}")
    assert counts == {}


def test_magic_finds_the_devices(tmp_path):
    cell = parse_stick(CASES / "mixed.stick")
    layers = load_layers(KIT)
    placed = compact(cell.blocks[0], load_rules(KIT), layers)
    placed.drawing.name = cell.name
    run = tmp_path
    gds = write_gds(placed.drawing, layers, run / f"{cell.name}.gds")

    # extract with the kit's Magic setup
    script = run / f"{cell.name}.tcl"
    script.write_text(
        f"gds read {gds}\nload {cell.name}\nselect top cell\nextract all\n"
        f"ext2spice lvs\next2spice -o {run / cell.name}.spice\nquit -noprompt\n"
    )
    rc = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
    (run / f"{cell.name}.spice").unlink(missing_ok=True)
    print("extracting", cell.name, "with magic")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=run, capture_output=True, timeout=300)
    netlist = run / f"{cell.name}.spice"
    assert netlist.is_file(), f"magic wrote no {netlist}"

    # count devices by model and size
    found = {}
    for line in netlist.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            sizes = dict(word.split("=", 1) for word in words if word.startswith(("w=", "l=")))
            key = (words[5], sizes["w"], sizes["l"])
            found[key] = found.get(key, 0) + 1
    print(found)
    assert found == {
        ("sg13_hv_nmos", "3u", "0.45u"): 3,
        ("sg13_hv_pmos", "3u", "0.4u"): 3,
        ("sg13_lv_pmos", "1u", "0.13u"): 2,
        ("sg13_lv_nmos", "0.3u", "0.13u"): 2,
    }


def test_magic_finds_the_resistor(tmp_path):
    cell = parse_stick(CASES / "rppd.stick")
    layers = load_layers(KIT)
    placed = compact(cell.blocks[0], load_rules(KIT), layers)
    placed.drawing.name = cell.name
    run = tmp_path
    gds = write_gds(placed.drawing, layers, run / f"{cell.name}.gds")
    script = run / f"{cell.name}.tcl"
    script.write_text(
        f"gds read {gds}\nload {cell.name}\nselect top cell\nextract all\n"
        f"ext2spice lvs\next2spice -o {run / cell.name}.spice\nquit -noprompt\n"
    )
    rc = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
    (run / f"{cell.name}.spice").unlink(missing_ok=True)
    print("extracting", cell.name, "with magic")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=run, capture_output=True, timeout=300)
    netlist = run / f"{cell.name}.spice"
    assert netlist.is_file(), f"magic wrote no {netlist}"
    devices = [line.split() for line in netlist.read_text().splitlines() if line.startswith("X")]
    print(devices)
    assert len(devices) == 1
    assert devices[0][4] == "rppd" and "w=20u" in devices[0] and "l=3.5u" in devices[0]
