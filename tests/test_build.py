# Cell builder tests

import shutil
import sys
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


# Array descriptions

@pytest.fixture(scope="module")
def kit_widths():
    root = kit_root()
    return {cell: macro_width(root, cell) for cell in build.KIT_PORTS}


def test_term_arrays_are_unchanged(frame, kit_widths):
    width = 2 * frame.pitch
    pad, filler = kit_widths["sg13g2_IOPadIn"], kit_widths["sg13g2_Filler200"]
    arrays = build.read_arrays("bp_term", frame.pitch, kit_widths)
    for array, slots in arrays.items():
        print(f"{array}: {slots}")

    # read the slots that the builder wrote into its own code before the arrays were described
    assert list(arrays) == ["bp_term_abut", "bp_term_kit"]
    assert arrays["bp_term_abut"] == [Slot("bp_term", False, "a", width), Slot("bp_term", False, "b", width),
                                      Slot("bp_term", True, "c", width), Slot("bp_term", False, "d", width)]
    assert arrays["bp_term_kit"] == [Slot("sg13g2_IOPadIn", False, "k", pad, kit=True),
                                     Slot("bp_term", False, "a", width),
                                     Slot("sg13g2_Filler200", False, "f", filler, kit=True),
                                     Slot("sg13g2_IOPadIn", False, "m", pad, kit=True),
                                     Slot("sg13g2_Filler200", False, "g", filler, kit=True),
                                     Slot("bp_term", True, "b", width),
                                     Slot("sg13g2_IOPadIn", False, "n", pad, kit=True)]
    assert build.shared_nets(arrays["bp_term_abut"]) == ("iovdd", "iovss", "vdd", "vss", "bias")
    assert build.shared_nets(arrays["bp_term_kit"]) == ("iovdd", "iovss", "vdd", "vss")


def test_mixed_array_takes_each_cell_width(tree):
    described(tree, "bp_case", CASES / "array_mixed.toml")
    described(tree, "bp_term", REPO / "cells" / "bp_term" / "cell.toml")
    arrays = build.read_arrays("bp_case", 80000, {"sg13g2_IOPadIn": 80000, "sg13g2_Filler200": 20000})
    print(arrays)
    assert arrays["bp_case_abut"] == [Slot("bp_case", True, "a", 80000), Slot("bp_term", False, "s", 160000),
                                      Slot("bp_case", False, "b", 80000)]
    assert arrays["bp_case_kit"] == [Slot("sg13g2_IOPadIn", False, "k", 80000, kit=True),
                                     Slot("bp_case", False, "a", 80000),
                                     Slot("sg13g2_Filler200", False, "f", 20000, kit=True)]
    assert "bias" in build.shared_nets(arrays["bp_case_abut"])
    assert "bias" not in build.shared_nets(arrays["bp_case_kit"])


def test_cell_without_arrays_has_none(tree):
    described(tree, "bp_case", CASES / "array_none.toml")
    assert build.read_arrays("bp_case", 80000, {}) == {}


@pytest.mark.parametrize("case, message", [
    ("array_no_slots.toml", r"bp_case: \[\[array\]\] 1 has no key 'slots'"),
    ("array_no_name.toml", r"bp_case: \[\[array\]\] 1 has no key 'name'"),
    ("array_no_tag.toml", r"bp_case_abut: a slot has no key 'tag'"),
    ("array_unknown_key.toml", r"bp_case: \[\[array\]\] 1 has unknown key 'shared'"),
    ("array_slot_unknown_key.toml", r"bp_case_abut: a slot has unknown key 'mirrored'"),
    ("array_flipped_text.toml", r"bp_case_abut: slot c flipped must be true or false, not 'yes'"),
    ("array_nokit.toml", r"bp_case_kit: slot k holds nokit, which is neither a kit cell "
                         r"\(sg13g2_Filler200, sg13g2_IOPadIn\) nor a cell with a description"),
    ("array_repeated_tag.toml", r"bp_case_abut: tag 'a' is given to 2 slots"),
    ("array_bad_tag.toml", r"bp_case_abut: tag must be lower-case letters, not 'A1'"),
    ("array_empty_tag.toml", r"bp_case_abut: tag must be lower-case letters, not ''"),
    ("array_kit_only.toml", r"bp_case_kit: no slot holds bp_case"),
    ("array_repeated_name.toml", r"bp_case: \[\[array\]\] 2 repeats the name 'abut'"),
    ("array_bad_name.toml", r"bp_case: \[\[array\]\] 1 name must be lower-case letters, not 'Abut'"),
    ("array_text.toml", r"bp_case: array must be a list of \[\[array\]\] tables"),
    ("array_single_table.toml", r"bp_case: array must be a list of \[\[array\]\] tables"),
    ("array_empty_slots.toml", r"bp_case_abut: slots must be a list of tables, one a slot"),
    ("array_slot_text.toml", r"bp_case_abut: slots must be a list of tables, one a slot"),
    ("array_broken.toml", r"cells/bp_case/cell.toml is not readable TOML"),
])
def test_garbled_array_fails(tree, case, message):
    described(tree, "bp_case", CASES / case)
    print(f"reading {case}")
    with pytest.raises(build.BuildError, match=message):
        build.read_arrays("bp_case", 80000, {"sg13g2_IOPadIn": 80000, "sg13g2_Filler200": 20000})


def test_array_of_a_cell_not_built_fails(tree, frame):
    described(tree, "bp_case", CASES / "array_mixed.toml")
    described(tree, "bp_term", REPO / "cells" / "bp_term" / "cell.toml")
    with pytest.raises(build.BuildError, match="bp_case_abut holds bp_term, which this run does not build"):
        build.arrays("bp_case", kit_root(), frame, ["bp_case"])
    assert not (tree / "build" / "gds").exists()
