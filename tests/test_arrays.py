# Abutment array tests

import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from bondpitch.bench.arrays import READINGS, DeckError, array_deck
from bondpitch.layout.arrays import (FILLER, PAD, ArrayError, Slot, array_netlist, array_ports, build_array,
                                     check_labels, kit_io_spice, kit_row_pattern, row_pattern, tagged)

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


# Slot patterns

LIBRARY = ["bp_term", "bp_bias", "bp_case"]


def test_row_pattern_grows_with_each_cell():
    for count in range(1, 4):
        print(f"{LIBRARY[:count]}: {row_pattern(LIBRARY[:count])}")
    assert row_pattern(["bp_term"]) == [("bp_term", True), ("bp_term", False), ("bp_term", False), ("bp_term", True)]
    assert row_pattern(LIBRARY[:2]) == row_pattern(["bp_term"]) + [
        ("bp_bias", True), ("bp_bias", False), ("bp_bias", False), ("bp_bias", True), ("bp_term", True)]
    assert row_pattern(LIBRARY) == row_pattern(LIBRARY[:2])[:-1] + [
        ("bp_case", True), ("bp_case", False), ("bp_case", False), ("bp_case", True), ("bp_term", True)]


def test_kit_row_pattern_grows_with_each_cell():
    for count in range(1, 4):
        print(f"{LIBRARY[:count]}: {kit_row_pattern(LIBRARY[:count])}")
    assert kit_row_pattern(["bp_term"]) == [(PAD, False), ("bp_term", False), (PAD, False), ("bp_term", True),
                                            (FILLER, False), (FILLER, False), ("bp_term", True), (PAD, False)]
    for count in (2, 3):
        cell = LIBRARY[count - 1]
        assert kit_row_pattern(LIBRARY[:count]) == kit_row_pattern(LIBRARY[:count - 1]) + [
            (cell, False), (PAD, False), (cell, True), (FILLER, False), (FILLER, False), (cell, True), (PAD, False)]


def junctions(pattern: list[tuple[str, bool]]) -> set[tuple[tuple[str, str], tuple[str, str]]]:
    # name the side that each slot turns to its neighbour, the left or right side of the unflipped cell
    met = set()
    for (left, left_flipped), (right, right_flipped) in zip(pattern, pattern[1:]):
        facing_right = "left" if left_flipped else "right"
        facing_left = "right" if right_flipped else "left"
        met.add(((left, facing_right), (right, facing_left)))
    return met


def meets(met: set, cell: str, side: str) -> set[tuple[str, str]]:
    # what one side of a cell meets, with the neighbour's side as seen from the neighbour's own left and right
    found = {second for first, second in met if first == (cell, side)}
    return found | {first for first, second in met if second == (cell, side)}


def show(met: set, cells: list[str]) -> None:
    for cell in cells:
        for side in ("left", "right"):
            print(f"{cell} {side} meets {sorted(meets(met, cell, side))}")


@pytest.mark.parametrize("count", [1, 2, 3])
def test_row_sides_meet_themselves_and_another_cell(count):
    cells = LIBRARY[:count]
    met = junctions(row_pattern(cells))
    show(met, cells)

    # every side-by-side flip of a cell with itself
    for cell in cells:
        assert ((cell, "right"), (cell, "left")) in met
        assert ((cell, "right"), (cell, "right")) in met
        assert ((cell, "left"), (cell, "left")) in met

    # both sides of every cell against another cell of the library
    for cell in cells:
        for side in ("left", "right"):
            others = {other for other, _ in meets(met, cell, side) if other != cell}
            assert others or count == 1, f"the {side} side of {cell} meets no other cell"


@pytest.mark.parametrize("count", [1, 2, 3])
def test_kit_row_sides_meet_both_kit_strips(count):
    cells = LIBRARY[:count]
    met = junctions(kit_row_pattern(cells))
    show(met, cells)

    # both edge strips of the pad cell and a side of the filler at each side of each cell
    for cell in cells:
        for side in ("left", "right"):
            found = meets(met, cell, side)
            missing = {(PAD, "left"), (PAD, "right")} - found
            assert not missing, f"the {side} side of {cell} never meets {sorted(missing)}"
            assert found & {(FILLER, "left"), (FILLER, "right")}, f"the {side} side of {cell} never meets the filler"


def test_plan_group_alone_leaves_a_side_away_from_the_pad_cell():
    # the plan's group turns the right side of a cell only to the filler
    group = [(PAD, False), ("bp_term", False), (FILLER, False), (PAD, False), (FILLER, False), ("bp_term", True),
             (PAD, False)]
    met = junctions(group)
    print(f"right side meets {sorted(meets(met, 'bp_term', 'right'))}")
    assert not meets(met, "bp_term", "right") & {(PAD, "left"), (PAD, "right")}


def test_filler_sides_are_mirror_images():
    # Compare the two edge strips of the kit's filler layer by layer, one mirrored onto the other, because the
    # kit row lets one filler junction a side stand for both. Pin shapes are left out, since they carry no rule.
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit GDS cannot be found"
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
    assert path.is_file(), f"{path} is missing"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(FILLER)
    assert cell is not None, f"{path} has no cell {FILLER}"
    box = cell.bbox()
    reach = 2000
    compared = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 2:
            continue
        shapes = db.Region(cell.begin_shapes_rec(index))
        left = shapes & db.Region(db.Box(box.left - reach, box.bottom, box.left + reach, box.top))
        right = shapes & db.Region(db.Box(box.right - reach, box.bottom, box.right + reach, box.top))
        mirrored = right.transformed(db.Trans(db.Trans.M90, box.left + box.right, 0))
        if not left.is_empty() or not right.is_empty():
            compared += 1
            print(f"{info.layer}/{info.datatype}: left {left.area()}, right {right.area()}")
        assert (left ^ mirrored).is_empty(), f"layer {info.layer}/{info.datatype} differs between the filler's sides"
    assert compared > 5, f"only {compared} layers reach the filler's sides"


def single_fillers_between_cells(pattern: list[tuple[str, bool]]) -> list[int]:
    # slots of a lone filler with one of our cells on either side
    kit = (PAD, FILLER)
    return [index for index in range(1, len(pattern) - 1)
            if pattern[index][0] == FILLER and pattern[index - 1][0] not in kit and pattern[index + 1][0] not in kit]


def test_kit_row_puts_no_two_cells_across_one_filler():
    pattern = kit_row_pattern(LIBRARY)
    print(pattern)
    assert single_fillers_between_cells(pattern) == []
    assert any(pattern[index][0] == pattern[index + 1][0] == FILLER for index in range(len(pattern) - 1))


def test_lone_filler_between_cells_is_found():
    assert single_fillers_between_cells([(PAD, False), ("bp_term", True), (FILLER, False), ("bp_bias", False),
                                         (PAD, False)]) == [2]
    assert single_fillers_between_cells([("bp_term", True), (FILLER, False), (FILLER, False),
                                         ("bp_term", True)]) == []


# Slot tags and ports

def test_tags_count_each_cell():
    slots = tagged("bp_kit_row", kit_row_pattern(["bp_term"]),
                   {"bp_term": 160000, PAD: 80000, FILLER: 20000})
    print([slot.tag for slot in slots])
    assert [slot.tag for slot in slots] == ["iopad1", "term1", "iopad2", "term2", "filler1", "filler2", "term3",
                                            "iopad3"]
    assert [slot.kit for slot in slots] == [True, False, True, False, True, True, False, True]


def test_tag_of_two_cells_fails():
    with pytest.raises(ArrayError, match="bp_kit_row: tag 'iopad1' is given to 2 slots"):
        tagged("bp_kit_row", kit_row_pattern(["bp_iopad"]), {"bp_iopad": 80000, PAD: 80000, FILLER: 20000})


def test_cell_without_width_fails():
    with pytest.raises(ArrayError, match="bp_row: no width for bp_bias"):
        tagged("bp_row", row_pattern(["bp_term", "bp_bias"]), {"bp_term": 160000})


def test_array_ports_keep_shared_nets_once():
    slots = [Slot("bp_cell", False, "cell1", 80000), Slot("bp_cell", True, "cell2", 80000)]
    ports = array_ports("bp_row", slots, {"bp_cell": ["iovdd", "vss", "en", "bias"]}, SHARED + ("bias",))
    print(ports)
    assert ports == ["iovdd", "iovss", "vdd", "vss", "bias", "cell1_en", "cell2_en"]
    ports = array_ports("bp_kit_row", slots, {"bp_cell": ["iovdd", "vss", "en", "bias"]}, SHARED)
    assert ports == ["iovdd", "iovss", "vdd", "vss", "cell1_en", "cell1_bias", "cell2_en", "cell2_bias"]


def test_array_ports_of_a_cell_without_pins_fail():
    with pytest.raises(ArrayError, match="bp_row: no port list for bp_cell"):
        array_ports("bp_row", [Slot("bp_cell", False, "cell1", 80000)], {}, SHARED)


@pytest.mark.parametrize("labelled, message", [
    (["iovdd", "bias", "cell1_en"], r"unlabelled \['cell2_en'\], not a pin \[\]"),
    (["iovdd", "bias", "cell1_en", "cell2_en", "cell2_bias"], r"unlabelled \[\], not a pin \['cell2_bias'\]"),
])
def test_labels_that_differ_from_the_ports_fail(labelled, message):
    with pytest.raises(ArrayError, match=r"bp_row: the labels of the layout differ from the cells' pins \(" + message):
        check_labels("bp_row", labelled, ["iovdd", "bias", "cell1_en", "cell2_en"])


def test_labels_in_another_order_pass():
    check_labels("bp_row", ["cell2_en", "bias", "iovdd", "cell1_en"], ["iovdd", "bias", "cell1_en", "cell2_en"])


# Array benches

PORTS = {"bp_term": ["iovdd", "iovss", "vdd", "vss", "padp", "padn", "en", "bias"],
         "bp_bias": ["iovdd", "iovss", "vdd", "vss", "en", "bias"],
         "bp_case": ["iovdd", "iovss", "vdd", "vss", "en", "bias"],
         "bp_odd": ["iovdd", "iovss", "vdd", "vss", "padp", "trim", "bias"],
         PAD: ["iovdd", "iovss", "p2c", "pad", "vdd", "vss"], FILLER: ["iovdd", "iovss", "vdd", "vss"]}
WIDTHS = {"bp_term": 160000, "bp_bias": 80000, "bp_case": 80000, "bp_odd": 80000, PAD: 80000, FILLER: 20000}
ROW_SHARED = SHARED + ("bias",)


def deck(pattern: str, cells: list[str]) -> str:
    array, shape, shared = {"row": ("bp_row", row_pattern, ROW_SHARED),
                            "kit_row": ("bp_kit_row", kit_row_pattern, SHARED)}[pattern]
    slots = tagged(array, shape(cells), WIDTHS)
    return array_deck(pattern, array, slots, array_ports(array, slots, PORTS, shared), PORTS)


def test_row_deck_reads_every_cell():
    text = deck("row", ["bp_term", "bp_bias"])
    print(text)
    lines = text.splitlines()
    assert lines[1].startswith("* Written by bondpitch.bench.arrays")
    assert lines[2].startswith("xdut iovdd iovss vdd vss bias term1_padp ") and lines[2].endswith(" bp_row")
    assert [line for line in lines if line.startswith("echo")].count('echo "r_ohm = $&r_term3"') == 1
    assert sum(line.startswith('echo "r_ohm') for line in lines) == 5
    assert sum(line.startswith('echo "core_ratio') for line in lines) == 4
    assert "let core_bias4 = (v(xdut.xbias4.side_b) + 8 * (v(xdut.xbias4.side_b) - v(xdut.xbias4.emitter_b)))" \
           " / vref_bias" in lines
    assert sum(line.startswith("alter ven_") for line in lines) == 9
    assert lines.index(".option klu") < lines.index(".control")


def test_kit_row_deck_reads_each_line():
    text = deck("kit_row", ["bp_term", "bp_bias"])
    print(text)
    lines = text.splitlines()
    assert "vbias_term2 term2_bias 0 0.9" in lines
    assert "xunit_bias2 drain_bias2 bias2_bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1" in lines
    assert "vpad_iopad5 iopad5_pad 0 0" in lines
    assert sum(line.startswith('echo "r_ohm') for line in lines) == 3
    assert sum(line.startswith('echo "iref_ua') for line in lines) == 3
    assert sum(line.startswith('echo "off_ua') for line in lines) == 3
    assert sum(line.startswith('echo "line_mv') for line in lines) == 3
    assert not any("p2c 0" in line for line in lines)


@pytest.mark.parametrize("pattern, cells, message", [
    ("row", ["bp_term", "bp_case"], "bp_row: the bench has no reading for bp_case"),
    ("kit_row", ["bp_case", "bp_bias"], "bp_kit_row: the bench has no reading for bp_case"),
    ("row", ["bp_term"], "bp_row holds no bias cell, so its line has no source"),
])
def test_cell_without_a_reading_fails(pattern, cells, message):
    with pytest.raises(DeckError, match=message):
        deck(pattern, cells)


def test_port_the_bench_does_not_know_fails(monkeypatch):
    monkeypatch.setitem(READINGS, "bp_odd", "termination")
    with pytest.raises(DeckError, match="bp_row: the bench does not know port trim of bp_odd"):
        deck("row", ["bp_odd", "bp_bias"])


def test_unknown_pattern_fails():
    with pytest.raises(DeckError, match="bp_ring: no bench is written for the pattern 'ring'"):
        array_deck("ring", "bp_ring", [], [], PORTS)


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
    assert "xa iovdd vss a_padp bias vdd bp_cell" in lines
    assert "xb iovdd vss b_padp bias vdd bp_cell" in lines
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
