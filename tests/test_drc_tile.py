# DRC tile attribution

from pathlib import Path

import pytest

from bondpitch.kit.kit import kit_root
from bondpitch.kit.layers import load_layers
from bondpitch.layout.geometry import Box, Drawing
from bondpitch.layout.write import write_gds
from drc_tile import GAP, MARGIN, Built, TileError, TileRun, transform, build_tile, counts_by_box, run_deck, run_tile

CASES = Path(__file__).parent / "cases"
A = Box(0, 0, 10000, 10000)
B = Box(10000, 0, 20000, 10000)
ORDERS = {"a_first": {"a": A, "b": B}, "b_first": {"b": B, "a": A}}


@pytest.mark.parametrize("order", ORDERS)
def test_each_item_counts_for_its_own_box(order):
    counts = counts_by_box(CASES / "tile_two_boxes.lyrdb", ORDERS[order])
    print(f"boxes {list(ORDERS[order])}: {counts}")
    assert counts == {"a": {"M1.b": 2}, "b": {"Cnt.f": 1}}


@pytest.mark.parametrize("order", ORDERS)
def test_clean_report_leaves_every_box_empty(order):
    counts = counts_by_box(CASES / "tile_clean.lyrdb", ORDERS[order])
    print(f"boxes {list(ORDERS[order])}: {counts}")
    assert counts == {"a": {}, "b": {}}


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("name, words", [
    ("tile_straddle", "M1.b marker at (9.0, 1.0) to (11.0, 2.0) um lies in no case's box"),
    ("tile_on_edge", "M1.b marker at (10.0, 1.0) to (10.0, 2.0) um lies on the boxes of a and b"),
    ("tile_outside", "M1.b marker at (30.0, 30.0) to (31.0, 31.0) um lies in no case's box"),
])
def test_item_outside_one_box_fails(order, name, words):
    with pytest.raises(TileError) as caught:
        counts_by_box(CASES / f"{name}.lyrdb", ORDERS[order])
    print(f"{name}, boxes {list(ORDERS[order])}: {caught.value}")
    assert str(caught.value) == words


@pytest.mark.parametrize("name, words", [
    ("tile_missing", "is missing"),
    ("tile_not_xml", "is not XML"),
    ("tile_no_coordinates", "item 1 of .* \\(M1.b\\) has no coordinates"),
    ("tile_garbled_value", "cannot read the polygon value 'polygon: \\(1,1;1,x\\)'"),
    ("tile_unplaced_cell", "cell case_c of the report has no path to the top cell bp_tile"),
])
def test_unreadable_report_fails(name, words):
    with pytest.raises(TileError, match=words) as caught:
        counts_by_box(CASES / f"{name}.lyrdb", ORDERS["a_first"])
    print(f"{name}: {caught.value}")


@pytest.mark.parametrize("trans, point", [
    ("r0 *1 10,0", (11, 2)), ("r90 *1 10,0", (8, 1)), ("r180 *1 10,0", (9, -2)), ("r270 *1 10,0", (12, -1)),
    ("m0 *1 10,0", (11, -2)), ("m45 *1 10,0", (12, 1)), ("m90 *1 10,0", (9, 2)), ("m135 *1 10,0", (8, -1)),
])
def test_cell_transformation(trans, point):
    assert transform(trans, (1, 2)) == point


def test_scaled_transformation_fails():
    with pytest.raises(TileError, match="cannot read the cell transformation 'r0 \\*2 10,0'"):
        transform("r0 *2 10,0", (1, 2))


def test_failed_report_fails_every_case():
    run = TileRun("bp_tile", boxes={"a": A, "b": B}, error="TileError: DRC report is missing")
    for case in ("a", "b"):
        with pytest.raises(AssertionError, match="kit DRC of tile bp_tile gives no result: TileError: DRC report"):
            run.of(case)


def test_case_that_was_not_built_fails(tmp_path):
    run = run_tile("bp_tile", ["a"], {"a": Built("a", error="CompactError: no room")}, tmp_path)
    print(f"tile error {run.error}")
    with pytest.raises(AssertionError, match="a was not built, so tile bp_tile does not hold it: CompactError"):
        run.of("a")
    with pytest.raises(AssertionError, match="a was not built: CompactError: no room"):
        Built("a", error="CompactError: no room").path()


def test_deck_without_its_python_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(TileError, match="PYTHON_EXE does not name the Python"):
        run_deck(tmp_path / "bp_tile.gds", "bp_tile", tmp_path / "run")


def test_tile_keeps_cases_apart(tmp_path):
    layers = load_layers(kit_root())
    cases = {}
    for name, width in (("bp_left", 3000), ("bp_right", 5000)):
        drawing = Drawing(name)
        drawing.add("Metal1", Box(1000, 2000, 1000 + width, 4000), "x")
        cases[name] = (name, write_gds(drawing, layers, tmp_path / f"{name}.gds"))
    boxes = build_tile("bp_tile", cases, tmp_path / "bp_tile.gds")
    print(f"boxes {boxes}")
    assert boxes["bp_left"] == Box(-MARGIN, -MARGIN, 3000 + MARGIN, 2000 + MARGIN)
    assert boxes["bp_right"].x0 - boxes["bp_left"].x1 >= GAP - 2 * MARGIN
    assert boxes["bp_right"].x1 - boxes["bp_right"].x0 == 5000 + 2 * MARGIN

    # refuse a second cell of the same name
    with pytest.raises(TileError, match="already holds a cell named bp_left"):
        build_tile("bp_tile", {"one": cases["bp_left"], "two": cases["bp_left"]}, tmp_path / "twice.gds")
