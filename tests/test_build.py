# Cell builder tests

import shutil
import sys
import tomllib
from pathlib import Path

import pytest

from bondpitch import build
from bondpitch.kit.frame import load_frame, macro_width
from bondpitch.kit.kit import kit_root
from bondpitch.kit.rules import load_rules
from bondpitch.layout.arrays import Slot
from bondpitch.layout.geometry import Box, Drawing
from bondpitch.layout.placed import Channel, PlacedBlock, Terminal
from bondpitch.views.verilog import ModelError

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def frame():
    root = kit_root()
    return load_frame(root, load_rules(root))


@pytest.fixture
def tree(tmp_path, monkeypatch):
    # point the builder at an empty tree and run schematics with this Python
    root = tmp_path / "tree"
    for folder in ("cells", "lef", "cdl", "verilog", "lib"):
        (root / folder).mkdir(parents=True)
    monkeypatch.setattr(build, "ROOT", root)
    monkeypatch.setattr(build, "BUILD", root / "build")
    monkeypatch.setattr(build, "hdl_python", lambda: Path(sys.executable))
    return root


# Moving a block

def test_moved_shifts_everything():
    drawing = Drawing("blk", 5000, 4000)
    drawing.add("Metal1", Box(0, 0, 1000, 200), "a")
    drawing.add("Activ", Box(100, 300, 900, 800))
    drawing.pin("a", "Metal1", Box(0, 0, 300, 200))
    block = PlacedBlock("blk", drawing, [Terminal("a", Box(400, 0, 700, 200), 1)],
                        [Channel(1, Box(0, 1000, 5000, 3000))], {(1, "a"): 0})
    shifted = build.moved(block, 20000, -500)
    print(f"moved shapes {[shape.box for shape in shifted.drawing.shapes]}")
    assert [(s.layer, s.box, s.net) for s in shifted.drawing.shapes] == [
        ("Metal1", Box(20000, -500, 21000, -300), "a"), ("Activ", Box(20100, -200, 20900, 300), None)]
    assert [(p.net, p.layer, p.box) for p in shifted.drawing.pins] == [("a", "Metal1", Box(20000, -500, 20300, -300))]
    assert shifted.terminals == [Terminal("a", Box(20400, -500, 20700, -300), 1)]
    assert shifted.channels == [Channel(1, Box(20000, 500, 25000, 2500))]
    assert shifted.tracks == {(1, "a"): 0} and shifted.tracks is not block.tracks
    assert (shifted.drawing.width, shifted.drawing.height) == (5000, 4000)

    # leave the original alone
    assert block.drawing.shapes[0].box == Box(0, 0, 1000, 200)


# Side keep-outs

def frame_cell(frame) -> Drawing:
    return Drawing("bp_keepout", 2 * frame.pitch, frame.height)


def lone(layer: str, box: Box) -> Drawing:
    drawing = Drawing("blk")
    drawing.add(layer, box)
    return drawing


@pytest.mark.parametrize("y0, y1", [(10000, 11000), (62000, 63000)])
def test_keepout_depth_on_both_sides(frame, y0, y1):
    cell = frame_cell(frame)
    depth = frame.depth("Metal1", y0, y1)
    print(f"Metal1 keep-out between y {y0} and {y1} nm: {depth} nm")
    assert depth > 0

    # accept a block that touches the keep-out, refuse one a nanometre into it
    build.check_clear(lone("Metal1", Box(depth, y0, depth + 500, y1)), "left", cell, frame)
    build.check_clear(lone("Metal1", Box(cell.width - depth - 500, y0, cell.width - depth, y1)), "right", cell, frame)
    with pytest.raises(build.BuildError, match="block left of bp_keepout reaches into the side keep-out on Metal1"):
        build.check_clear(lone("Metal1", Box(depth - 1, y0, depth + 500, y1)), "left", cell, frame)
    with pytest.raises(build.BuildError, match="block right of bp_keepout reaches into the side keep-out on Metal1"):
        build.check_clear(lone("Metal1", Box(cell.width - depth - 500, y0, cell.width - depth + 1, y1)), "right",
                          cell, frame)


def test_keepout_depth_follows_y(frame):
    cell = frame_cell(frame)
    deep, shallow = frame.depth("Metal1", 10000, 11000), frame.depth("Metal1", 62000, 63000)
    assert deep > shallow
    box = Box(shallow, 62000, shallow + 500, 63000)
    build.check_clear(lone("Metal1", box), "blk", cell, frame)
    with pytest.raises(build.BuildError, match="side keep-out on Metal1"):
        build.check_clear(lone("Metal1", box.moved(0, -52000)), "blk", cell, frame)


def test_block_outside_the_frame_fails(frame):
    cell = frame_cell(frame)
    x = frame.margin("Metal2") + 1000
    build.check_clear(lone("Metal2", Box(x, 0, x + 500, cell.height)), "blk", cell, frame)
    for box in (Box(x, -5, x + 500, 1000), Box(x, cell.height - 1000, x + 500, cell.height + 5)):
        with pytest.raises(build.BuildError, match="block blk of bp_keepout lies outside the frame"):
            build.check_clear(lone("Metal2", box), "blk", cell, frame)


def test_empty_block_fails(frame):
    with pytest.raises(ValueError, match="blk has no shapes"):
        build.check_clear(Drawing("blk"), "blk", frame_cell(frame), frame)


# Cell description and schematic

def test_missing_cell_description_fails(tree):
    with pytest.raises(build.BuildError, match=r"no cell description .*cells/nokit_cell/cell.toml"):
        build.read_cell("nokit_cell")


def schematic_case(tree: Path, name: str, case: str) -> None:
    folder = tree / "cells" / name
    folder.mkdir()
    shutil.copy(CASES / case, folder / "schematic.py")


def test_schematic_writes_netlist_and_cdl(tree):
    schematic_case(tree, "bp_good", "schematic_writes.py")
    netlist = build.schematic("bp_good")
    cdl = (tree / "build" / "cdl" / "bp_good.cdl").read_text()
    print(cdl)
    assert netlist == tree / "build" / "bp_good" / "bp_good.spice"
    assert cdl.startswith("* bp_good netlist, written by cells/bp_good/schematic.py through bondpitch.build")
    assert ".subckt bp_good a b" in cdl


def test_schematic_that_exits_fails_with_its_output(tree):
    schematic_case(tree, "bp_fail", "schematic_exits.py")
    with pytest.raises(build.BuildError, match=r"(?s)schematic.py failed:\nelaborating bp_fail\n"
                                               r"bp_fail: port nokit_en is not connected"):
        build.schematic("bp_fail")
    assert not (tree / "build" / "cdl" / "bp_fail.cdl").exists()


def test_schematic_without_netlist_fails(tree):
    schematic_case(tree, "bp_silent", "schematic_silent.py")
    with pytest.raises(build.BuildError, match=r"wrote no .*bp_silent.spice"):
        build.schematic("bp_silent")


# Committing views

def built(tree: Path, *names: str) -> None:
    for name in names:
        path = tree / "build" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"{name}\n")


def test_commit_views_copies_every_view(tree):
    built(tree, "lef/bp_term.lef", "cdl/bp_term.cdl", "verilog/bp_term.v", "lib/bondpitch_tt.lib",
          "lib/bondpitch_ss.lib")
    build.commit_views(["bp_term"])
    for path in ("lef/bp_term.lef", "cdl/bp_term.cdl", "verilog/bp_term.v", "lib/bondpitch_tt.lib",
                 "lib/bondpitch_ss.lib"):
        assert (tree / path).read_text() == f"{path}\n"


@pytest.mark.parametrize("missing", ["lef/bp_term.lef", "cdl/bp_term.cdl", "verilog/bp_term.v"])
def test_commit_views_refuses_a_view_not_built(tree, missing):
    views = [path for path in ("lef/bp_term.lef", "cdl/bp_term.cdl", "verilog/bp_term.v") if path != missing]
    built(tree, *views, "lib/bondpitch_tt.lib")
    with pytest.raises(build.BuildError, match=f"{missing} is not built"):
        build.commit_views(["bp_term"])

    # copy nothing when one view is missing
    assert not any(list((tree / folder).iterdir()) for folder in ("lef", "cdl", "verilog", "lib"))


def test_commit_views_refuses_without_liberty(tree):
    built(tree, "lef/bp_term.lef", "cdl/bp_term.cdl", "verilog/bp_term.v")
    with pytest.raises(build.BuildError, match="no Liberty file is built"):
        build.commit_views(["bp_term"])
    assert not (tree / "lef" / "bp_term.lef").exists()


def test_overlapping_blocks_fail_in_both_orders():
    from bondpitch.build import BuildError, check_apart
    from bondpitch.layout.geometry import Box, Drawing
    from bondpitch.layout.placed import Channel, PlacedBlock

    def block(name, x0):
        drawing = Drawing(name)
        drawing.add("Activ", Box(x0, 0, x0 + 1000, 1000))
        return PlacedBlock(name, drawing, channels=[Channel(0, Box(x0, 1000, x0 + 1000, 2000))])

    # touching is allowed, one nanometre of overlap is not
    check_apart([block("left", 0), block("right", 1000)])
    for pair in ([block("left", 0), block("right", 999)], [block("right", 999), block("left", 0)]):
        with pytest.raises(BuildError, match="overlap"):
            check_apart(pair)


def test_commit_views_of_a_schematic_copies_the_cdl_and_model_alone(tree):
    built(tree, "cdl/bp_bias.cdl", "verilog/bp_bias.v")
    build.commit_views(["bp_bias"], schematic_only=True)
    assert (tree / "cdl" / "bp_bias.cdl").read_text() == "cdl/bp_bias.cdl\n"
    assert (tree / "verilog" / "bp_bias.v").read_text() == "verilog/bp_bias.v\n"
    assert not any(list((tree / folder).iterdir()) for folder in ("lef", "lib"))


def test_commit_views_of_a_schematic_refuses_a_missing_cdl(tree):
    with pytest.raises(build.BuildError, match="bp_nokit.cdl is not built"):
        build.commit_views(["bp_nokit"], schematic_only=True)


def test_commit_views_of_a_schematic_refuses_a_missing_model(tree):
    built(tree, "cdl/bp_bias.cdl")
    with pytest.raises(build.BuildError, match="bp_bias.v is not built"):
        build.commit_views(["bp_bias"], schematic_only=True)
    assert not (tree / "cdl" / "bp_bias.cdl").exists()


# Verilog models

def described(tree: Path, name: str, source: Path) -> None:
    folder = tree / "cells" / name
    folder.mkdir(exist_ok=True)
    shutil.copy(source, folder / "cell.toml")


@pytest.mark.parametrize("name", ["bp_term", "bp_bias"])
def test_model_equals_the_committed_one(tree, name):
    described(tree, name, REPO / "cells" / name / "cell.toml")
    path = build.model(name)
    print(f"built {path}")
    assert path == tree / "build" / "verilog" / f"{name}.v"
    assert path.read_text() == (REPO / "verilog" / f"{name}.v").read_text()


def test_schematic_only_build_writes_the_model(tree):
    schematic_case(tree, "bp_good", "schematic_writes.py")
    described(tree, "bp_good", REPO / "cells" / "bp_bias" / "cell.toml")
    assert build.main(["--schematic-only", "bp_good"]) == 0
    text = (tree / "build" / "verilog" / "bp_good.v").read_text()
    assert text.startswith("// bp_good model, written by bondpitch.build; do not edit\n")
    assert "module bp_good (iovdd, iovss, vdd, vss, en, bias);" in text


def test_schematic_only_build_without_model_fails(tree):
    schematic_case(tree, "bp_plain", "schematic_writes.py")
    described(tree, "bp_plain", CASES / "model_none.toml")
    with pytest.raises(ModelError, match=r"bp_plain: cell.toml has no \[model\] table"):
        build.main(["--schematic-only", "bp_plain"])
    assert not (tree / "build" / "verilog" / "bp_plain.v").exists()


# Library description

WIDTHS = {"sg13g2_IOPadIn": 80000, "sg13g2_Filler200": 20000}


@pytest.fixture(scope="module")
def kit_widths():
    root = kit_root()
    return {cell: macro_width(root, cell) for cell in build.KIT_PORTS}


def describe_library(tree: Path, case: str, extra: dict[str, Path] | None = None) -> None:
    # describe the library, the two built cells and any extra cell in the empty tree
    shutil.copy(CASES / case, tree / "cells" / "library.toml")
    cells = {"bp_term": REPO / "cells" / "bp_term" / "cell.toml", "bp_bias": REPO / "cells" / "bp_bias" / "cell.toml"}
    for name, source in cells.items() | (extra or {}).items():
        described(tree, name, source)


def test_library_arrays_are_read_from_the_description(frame, kit_widths):
    term, bias = 2 * frame.pitch, 2 * frame.pitch
    pad, filler = kit_widths["sg13g2_IOPadIn"], kit_widths["sg13g2_Filler200"]
    plans = build.plan_arrays(build.read_library(), frame.pitch, kit_widths)
    for array, slots in plans.items():
        print(f"{array}: {' '.join(slot.tag + ('/f' if slot.mirrored else '') for slot in slots)}")

    assert list(plans) == ["bp_row", "bp_kit_row"]
    assert plans["bp_row"] == [Slot("bp_term", True, "term1", term), Slot("bp_term", False, "term2", term),
                               Slot("bp_term", False, "term3", term), Slot("bp_term", True, "term4", term),
                               Slot("bp_bias", True, "bias1", bias), Slot("bp_bias", False, "bias2", bias),
                               Slot("bp_bias", False, "bias3", bias), Slot("bp_bias", True, "bias4", bias),
                               Slot("bp_term", True, "term5", term)]
    kit_pad = lambda number: Slot("sg13g2_IOPadIn", False, f"iopad{number}", pad, kit=True)
    kit_filler = lambda number: Slot("sg13g2_Filler200", False, f"filler{number}", filler, kit=True)
    assert plans["bp_kit_row"] == [kit_pad(1),
                                   Slot("bp_term", False, "term1", term), kit_pad(2), Slot("bp_term", True, "term2", term),
                                   kit_filler(1), kit_filler(2), Slot("bp_term", True, "term3", term), kit_pad(3),
                                   Slot("bp_bias", False, "bias1", bias), kit_pad(4), Slot("bp_bias", True, "bias2", bias),
                                   kit_filler(3), kit_filler(4), Slot("bp_bias", True, "bias3", bias), kit_pad(5)]
    assert build.shared_nets(plans["bp_row"]) == ("iovdd", "iovss", "vdd", "vss", "bias")
    assert build.shared_nets(plans["bp_kit_row"]) == ("iovdd", "iovss", "vdd", "vss")


def test_added_cell_grows_both_arrays(tree):
    describe_library(tree, "library_good.toml")
    before = build.plan_arrays(build.read_library(), 80000, WIDTHS)
    describe_library(tree, "library_grown.toml", {"bp_case": CASES / "member_case.toml"})
    after = build.plan_arrays(build.read_library(), 80000, WIDTHS)
    for array, slots in after.items():
        print(f"{array}: {' '.join(slot.tag + ('/f' if slot.mirrored else '') for slot in slots)}")

    # the row takes the new cell in both flips before the closing copy of the first cell
    case = [Slot("bp_case", True, "case1", 80000), Slot("bp_case", False, "case2", 80000),
            Slot("bp_case", False, "case3", 80000), Slot("bp_case", True, "case4", 80000)]
    assert after["bp_row"] == before["bp_row"][:8] + case + before["bp_row"][8:]

    # the kit row takes it three times, after the last pad cell, and ends on a pad cell
    pad = lambda number: Slot("sg13g2_IOPadIn", False, f"iopad{number}", 80000, kit=True)
    filler = lambda number: Slot("sg13g2_Filler200", False, f"filler{number}", 20000, kit=True)
    assert after["bp_kit_row"] == before["bp_kit_row"] + [
        Slot("bp_case", False, "case1", 80000), pad(6), Slot("bp_case", True, "case2", 80000), filler(5), filler(6),
        Slot("bp_case", True, "case3", 80000), pad(7)]


def test_added_cell_takes_its_own_ports(tree):
    describe_library(tree, "library_grown.toml", {"bp_case": CASES / "member_case.toml"})
    plans = build.plan_arrays(build.read_library(), 80000, WIDTHS)
    ports = build.cell_ports(["bp_term", "bp_bias", "bp_case"])
    row = build.array_ports("bp_row", plans["bp_row"], ports, build.shared_nets(plans["bp_row"]))
    kit = build.array_ports("bp_kit_row", plans["bp_kit_row"], ports, build.shared_nets(plans["bp_kit_row"]))
    print(f"bp_row ports {row}")
    print(f"bp_kit_row ports {kit}")
    assert row[:5] == ["iovdd", "iovss", "vdd", "vss", "bias"]
    assert [port for port in row if port.startswith("case")] == ["case1_en", "case2_en", "case3_en", "case4_en"]
    assert [port for port in kit if port.startswith("case")] == ["case1_en", "case1_bias", "case2_en", "case2_bias",
                                                                 "case3_en", "case3_bias"]


@pytest.mark.parametrize("case, message", [
    ("library_no_cells.toml", r"cells/library.toml: the description has no key 'cells'"),
    ("library_no_row.toml", r"cells/library.toml: the description has no key 'row'"),
    ("library_row_no_deck.toml", r"cells/library.toml: \[row\] has no key 'deck'"),
    ("library_unknown_key.toml", r"cells/library.toml: the description has unknown key 'flipped'"),
    ("library_row_unknown_key.toml", r"cells/library.toml: \[row\] has unknown key 'slots'"),
    ("library_cells_text.toml", r"cells/library.toml: cells must be a list of cell names, not 'bp_term bp_bias'"),
    ("library_cells_empty.toml", r"cells/library.toml: cells must be a list of cell names, not \[\]"),
    ("library_cell_number.toml", r"cells/library.toml: cells must be a list of cell names, not \['bp_term', 2\]"),
    ("library_cell_bad_name.toml", r"cells/library.toml: cell name must be bp_ and lower-case words, not 'Bp_bias'"),
    ("library_cell_digit.toml", r"cells/library.toml: cell name must be bp_ and lower-case words, not 'bp_term2'"),
    ("library_nokit.toml", r"cells/library.toml: bp_nokit has no description cells/bp_nokit/cell.toml"),
    ("library_repeated_cell.toml", r"cells/library.toml: bp_term is listed 2 times"),
    ("library_repeated_name.toml", r"cells/library.toml: \[kit_row\] repeats the name 'bp_row'"),
    ("library_name_of_cell.toml", r"cells/library.toml: \[row\] repeats the name 'bp_bias'"),
    ("library_name_number.toml", r"cells/library.toml: \[row\] name must be bp_ and lower-case words, not 1"),
    ("library_repeated_deck.toml", r"cells/library.toml: \[kit_row\] repeats the deck 'benches/row_dc.sp'"),
    ("library_bad_deck.toml",
     r"cells/library.toml: \[row\] deck must be a path benches/NAME.sp, not 'build/row_dc.sp'"),
    ("library_row_text.toml", r"cells/library.toml: row must be a table, not 'bp_row'"),
    ("library_row_list.toml", r"cells/library.toml: row must be a table, not \[\{"),
    ("library_broken.toml", r"cells/library.toml is not readable TOML"),
])
def test_garbled_library_fails(tree, case, message):
    describe_library(tree, case)
    print(f"reading {case}")
    with pytest.raises(build.BuildError, match=message):
        build.plan_arrays(build.read_library(), 80000, WIDTHS)


def test_missing_library_fails(tree):
    with pytest.raises(build.BuildError, match="no library description .*cells/library.toml"):
        build.read_library()


@pytest.mark.parametrize("case, message", [
    ("member_bias_inout.toml", r"bp_case: pin bias must be an input or an output, not 'inout'"),
    ("member_no_pitches.toml", r"bp_case: cell.toml has no key 'pitches'"),
    ("member_pitches_text.toml", r"bp_case: pitches must be a whole number of at least 1, not 'two'"),
])
def test_garbled_member_fails(tree, case, message):
    describe_library(tree, "library_grown.toml", {"bp_case": CASES / case})
    print(f"reading {case} as bp_case")
    with pytest.raises(build.BuildError, match=message):
        build.plan_arrays(build.read_library(), 80000, WIDTHS)


def test_cell_with_the_kit_tags_fails(tree):
    describe_library(tree, "library_iopad.toml", {"bp_iopad": CASES / "member_case.toml"})
    with pytest.raises(build.BuildError, match="bp_kit_row: tag 'iopad1' is given to 2 slots"):
        build.plan_arrays(build.read_library(), 80000, WIDTHS)


def test_array_of_a_cell_not_built_fails(tree, frame):
    describe_library(tree, "library_good.toml")
    with pytest.raises(build.BuildError, match="bp_row, bp_kit_row hold bp_bias, which this run does not build"):
        build.arrays(kit_root(), frame, ["bp_term"])
    assert not (tree / "build" / "gds").exists()


# Array benches

def test_committed_decks_equal_the_written_ones(frame, kit_widths):
    library = build.read_library()
    plans = build.plan_arrays(library, frame.pitch, kit_widths)
    texts = build.decks(library, plans, build.cell_ports(library.cells))
    for deck, text in texts.items():
        print(f"comparing {deck}")
        assert (REPO / deck).read_text() == text
    assert sorted(texts) == ["benches/kit_row_dc.sp", "benches/row_dc.sp"]


def test_stale_deck_fails(tree, frame):
    describe_library(tree, "library_good.toml")
    (tree / "benches").mkdir()
    (tree / "benches" / "row_dc.sp").write_text((REPO / "benches" / "row_dc.sp").read_text())
    (tree / "benches" / "kit_row_dc.sp").write_text("bp_kit_row left over from a smaller library\n.end\n")
    with pytest.raises(build.BuildError, match="benches/kit_row_dc.sp differs from the deck that "
                                               "bondpitch.bench.arrays writes"):
        build.arrays(kit_root(), frame, ["bp_term", "bp_bias"])
    assert not (tree / "build" / "gds").exists()


def test_signoff_ports_follow_the_description(frame, kit_widths):
    # the ports that signoff is given must be the arrays' own, in their order
    with (REPO / "signoff" / "bondpitch.toml").open("rb") as handle:
        config = tomllib.load(handle)
    library = build.read_library()
    plans = build.plan_arrays(library, frame.pitch, kit_widths)
    ports = build.cell_ports(library.cells)
    for array, slots in plans.items():
        entries = [entry for entry in config["cell"] if entry["name"] == array]
        print(f"{array}: {len(entries)} [[cell]] entries")
        assert len(entries) == 1
        assert entries[0]["ports"].split() == build.array_ports(array, slots, ports, build.shared_nets(slots))
    assert [cell for cell in config["library"]["cells"] if cell not in library.cells] == list(plans)
