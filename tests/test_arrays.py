# Abutment array tests

import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from bondpitch.layout.arrays import ArrayError, Slot, array_netlist, build_array, kit_io_spice

CASES = Path(__file__).parent / "cases"
SHARED = ("iovdd", "iovss", "vdd", "vss")
TEXT = (8, 25)
METAL2 = (8, 0)


def kit_cdl() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit CDL cannot be found"
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
    assert path.is_file(), f"{path} is missing"
    return path


# Kit netlist

def test_kit_io_spice_rewrites_resistors(tmp_path):
    out = kit_io_spice(CASES / "kit_rppd.cdl", tmp_path / "kit.spice")
    lines = out.read_text().splitlines()
    print("\n".join(lines))
    assert "XRR1 pin1 mid sub! rppd m=1 l=20u w=1u" in lines
    assert "XRR2 mid pin2 sub rhigh l=4u w=1u b=2" in lines
    assert "MN1 mid pin1 sub sub sg13_hv_nmos m=1 w=1u l=0.45u" in lines
    assert not any(line.startswith("R") for line in lines)


def test_kit_io_spice_reads_the_kit_cdl(tmp_path):
    source = kit_cdl()
    resistors = [line for line in source.read_text().splitlines() if line.startswith("R")]
    out = kit_io_spice(source, tmp_path / "sg13g2_io.spice")
    lines = out.read_text().splitlines()
    rewritten = [line for line in lines if re.match(r"^XR\S+ \S+ \S+ \S+ rppd ", line)]
    print(f"{len(resistors)} resistor lines in the kit CDL, {len(rewritten)} rppd subcircuit lines written")
    assert resistors and len(rewritten) == len(resistors)
    assert not any("$[" in line for line in lines)
    for line in rewritten:
        assert re.fullmatch(r"XR\S+ \S+ \S+ \S+ rppd( (m|l|w|b)=\S+)+", line), line


def test_kit_io_spice_resistor_without_value_fails(tmp_path):
    with pytest.raises(ArrayError, match="unparsed resistor line .*RR1 pin1 pin2"):
        kit_io_spice(CASES / "kit_rppd_no_value.cdl", tmp_path / "kit.spice")


def test_kit_io_spice_reads_lower_case(tmp_path):
    out = kit_io_spice(CASES / "kit_rppd_lower_case.cdl", tmp_path / "kit.spice")
    lines = out.read_text().splitlines()
    print("\n".join(lines))
    assert "Xrr1 pin1 pin2 sub! rppd m=1 l=20u w=1u" in lines


def test_kit_io_spice_missing_file_fails(tmp_path):
    with pytest.raises(ArrayError, match="kit CDL not found: .*nokit.cdl"):
        kit_io_spice(tmp_path / "nokit.cdl", tmp_path / "kit.spice")


# Array netlist

def test_array_netlist_suffixes_own_nets():
    slots = [Slot("bp_cell", False, "a", 160000), Slot("bp_cell", True, "b", 160000)]
    ports = ["iovdd", "vss", "bias", "a_padp", "b_padp"]
    text = array_netlist("bp_cell_abut", ports, slots, {"bp_cell": ["iovdd", "vss", "padp", "bias", "vdd"]},
                         ("iovdd", "vss", "bias"), [Path("/tmp/bp_cell.spice")])
    print(text)
    lines = text.splitlines()
    assert lines[1] == ".include /tmp/bp_cell.spice"
    assert ".subckt bp_cell_abut iovdd vss bias a_padp b_padp" in lines
    assert "x0 iovdd vss a_padp bias vdd bp_cell" in lines
    assert "x1 iovdd vss b_padp bias vdd bp_cell" in lines
    assert lines[-1] == ".ends"


def test_array_netlist_slot_without_ports_fails():
    slots = [Slot("bp_cell", False, "a", 160000), Slot("sg13g2_Filler200", False, "f", 20000, kit=True)]
    with pytest.raises(ArrayError, match="no port list for sg13g2_Filler200"):
        array_netlist("bp_cell_kit", list(SHARED), slots, {"bp_cell": list(SHARED)}, SHARED, [])


# Array layout

def small_cells(path: Path) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    metal, text = layout.layer(*METAL2), layout.layer(*TEXT)

    # left cell carries vdd and pad, right cell carries vss and pad
    left = layout.create_cell("left")
    left.shapes(metal).insert(db.Box(0, 0, 10000, 2000))
    left.shapes(text).insert(db.Text("vdd", db.Trans(1000, 500)))
    left.shapes(text).insert(db.Text("pad", db.Trans(2000, 1500)))
    right = layout.create_cell("right")
    right.shapes(metal).insert(db.Box(0, 0, 12000, 2000))
    right.shapes(text).insert(db.Text("vss", db.Trans(500, 500)))
    right.shapes(text).insert(db.Text("pad", db.Trans(3000, 1000)))
    layout.write(str(path))
    return path


def placed(path: Path) -> tuple[list[tuple[str, str]], dict[str, list[tuple[int, int]]]]:
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    instances = [(layout.cell(i.cell_index).name, str(i.trans)) for i in top.each_inst()]
    labels: dict[str, list[tuple[int, int]]] = {}
    for shape in top.shapes(layout.layer(*TEXT)).each(db.Shapes.STexts):
        labels.setdefault(shape.text.string, []).append((shape.text.x, shape.text.y))
    return instances, labels


def test_build_array_places_and_labels(tmp_path):
    gds = small_cells(tmp_path / "small.gds")
    slots = [Slot("left", False, "a", 10000), Slot("right", True, "b", 12000), Slot("left", True, "c", 10000),
             Slot("left", False, "k", 10000, kit=True)]
    kit_labels = {"left": [("p2c", TEXT, 4.0, 1.0)]}
    out = tmp_path / "small_abut.gds"
    ports = build_array("small_abut", slots, {"left": gds, "right": gds}, gds, kit_labels, out, SHARED)
    instances, labels = placed(out)
    print(f"instances {instances}")
    print(f"labels {labels}")
    print(f"ports {ports}")

    # abut left to right, mirrored slots turned about their own right edge
    assert instances == [("left", "r0 0,0"), ("right", "m90 22000,0"), ("left", "m90 32000,0"),
                         ("left", "r0 32000,0")]

    # tag the own ports of every instance
    assert labels["a_pad"] == [(2000, 1500)]
    assert labels["b_pad"] == [(19000, 1000)]
    assert labels["c_pad"] == [(30000, 1500)]
    assert labels["k_p2c"] == [(36000, 1000)]
    assert ports == list(SHARED) + ["a_pad", "b_pad", "c_pad", "k_p2c"]


def test_build_array_labels_each_rail_once(tmp_path):
    gds = small_cells(tmp_path / "small.gds")
    slots = [Slot("left", False, "a", 10000), Slot("right", False, "b", 12000), Slot("left", False, "c", 10000),
             Slot("right", True, "d", 12000)]
    out = tmp_path / "rails.gds"
    build_array("rails", slots, {"left": gds, "right": gds}, gds, {}, out, SHARED)
    _, labels = placed(out)
    print(f"labels {labels}")
    assert labels["vdd"] == [(1000, 500)]
    assert labels["vss"] == [(10500, 500)]


def test_build_array_missing_layout_fails(tmp_path):
    slots = [Slot("left", False, "a", 10000)]
    with pytest.raises(ArrayError, match="layout not found: .*nokit.gds"):
        build_array("none", slots, {"left": tmp_path / "nokit.gds"}, tmp_path / "nokit.gds", {},
                    tmp_path / "out.gds", SHARED)


def test_build_array_missing_cell_fails(tmp_path):
    gds = small_cells(tmp_path / "small.gds")
    slots = [Slot("middle", False, "a", 10000)]
    with pytest.raises(ArrayError, match="has no cell middle"):
        build_array("none", slots, {"middle": gds}, gds, {}, tmp_path / "out.gds", SHARED)
