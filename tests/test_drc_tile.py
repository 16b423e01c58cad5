# DRC tile attribution

import json
from pathlib import Path

import pytest

from bondpitch.kit.kit import kit_root
from bondpitch.kit.layers import load_layers
from bondpitch.layout.geometry import Box, Drawing
from bondpitch.layout.write import write_gds
from drc_cases import CLEAN, PLANTED, sources_digest
from drc_tile import (GAP, MARGIN, Built, TileError, TileRun, build_tile, counts_by_box, read_cases, read_run,
                      run_deck, run_tile, transform, write_cases, write_run)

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


def test_clean_and_planted_cases_have_distinct_names():
    print(f"clean {sorted(CLEAN)}, planted {sorted(PLANTED)}")
    assert CLEAN and PLANTED
    assert not set(CLEAN) & set(PLANTED)


def test_part_answers_only_its_own_cases():
    run = TileRun("bp_tile", boxes={"a": A, "b": B}, counts={"a": {}, "b": {"Cnt.f": 1}}, failed={"c": "CompactError: no room"})
    clean, planted = run.part(["a", "c"], "clean"), run.part(["b"], "planted")
    print(f"parts {clean}, {planted}")
    assert clean.of("a") == {} and planted.of("b") == {"Cnt.f": 1}
    with pytest.raises(AssertionError, match="c was not built, so tile bp_tile \\(clean cases\\) does not hold it"):
        clean.of("c")
    with pytest.raises(AssertionError, match="b is not placed in tile bp_tile \\(clean cases\\)"):
        clean.of("b")
    with pytest.raises(AssertionError, match="a is not placed in tile bp_tile \\(planted cases\\)"):
        planted.of("a")


def test_failed_tile_fails_both_parts():
    run = TileRun("bp_tile", boxes={"a": A, "b": B}, error="TileError: M1.b marker at (9.0, 1.0) to (11.0, 2.0) um lies in no case's box")
    for part, case in ((run.part(["a"], "clean"), "a"), (run.part(["b"], "planted"), "b")):
        with pytest.raises(AssertionError, match="kit DRC of tile bp_tile \\((clean|planted) cases\\) gives no result: TileError: M1.b"):
            part.of(case)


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


# Records of make drc-tiles

SOURCES = "sources of this tree"


def test_tile_record_reads_back(tmp_path):
    run = TileRun("bp_tile", boxes={"a": A, "b": B}, counts={"a": {"M1.b": 2}, "b": {}}, failed={"c": "CompactError: no room"})
    write_run(run, tmp_path / "bp_tile.json", SOURCES)
    read = read_run("bp_tile", tmp_path / "bp_tile.json", SOURCES)
    print(f"read back {read}")
    assert read == run
    assert read.of("a") == {"M1.b": 2} and read.of("b") == {}
    with pytest.raises(AssertionError, match="c was not built, so tile bp_tile does not hold it: CompactError"):
        read.of("c")


def test_failed_tile_record_fails_every_case(tmp_path):
    run = TileRun("bp_tile", boxes={"a": A, "b": B}, error="TileError: table sealring of the kit DRC did not complete")
    write_run(run, tmp_path / "bp_tile.json", SOURCES)
    read = read_run("bp_tile", tmp_path / "bp_tile.json", SOURCES)
    for case in ("a", "b"):
        with pytest.raises(AssertionError, match="gives no result: TileError: table sealring"):
            read.of(case)


def garble(record: dict, key: str, value) -> dict:
    record = dict(record)
    if value is None:
        del record[key]
    else:
        record[key] = value
    return record


GOOD = {"name": "bp_tile", "sources": SOURCES, "boxes": {"a": [0, 0, 10000, 10000]}, "counts": {"a": {}},
        "failed": {}, "error": None}


@pytest.mark.parametrize("text, words", [
    (None, "bp_tile.json is missing; run make drc-tiles first"),
    ("{\"name\": \"bp_tile\",", "is not readable JSON"),
    ("[]", "holds no record"),
    (json.dumps(garble(GOOD, "sources", "sources of another tree")), "made from other sources than these"),
    (json.dumps(garble(GOOD, "sources", None)), "made from other sources than these"),
    (json.dumps(garble(GOOD, "name", "bp_other")), "holds tile 'bp_other', not bp_tile"),
    (json.dumps(garble(GOOD, "boxes", None)), "boxes is not a table"),
    (json.dumps(garble(GOOD, "boxes", {"a": [0, 0, 10000]})), "box of a is not four numbers"),
    (json.dumps(garble(GOOD, "boxes", {"a": [0, 0, 10000, "x"]})), "box of a is not a whole number"),
    (json.dumps(garble(GOOD, "boxes", {"a": [10, 0, 0, 10]})), "box has negative size"),
    (json.dumps(garble(GOOD, "counts", {"a": {"M1.b": "2"}})), "count of a M1.b is not a whole number"),
    (json.dumps(garble(GOOD, "counts", {"a": {}, "b": {}})), "counts markers for other cases than it places"),
    (json.dumps(garble(GOOD, "failed", {"c": 3})), "error of c is not text"),
    (json.dumps(garble(GOOD, "error", 1)), "error is not text"),
])
def test_missing_or_garbled_tile_record_fails_every_case(tmp_path, text, words):
    path = tmp_path / "bp_tile.json"
    if text is not None:
        path.write_text(text)
    read = read_run("bp_tile", path, SOURCES)
    print(f"read {read}")
    with pytest.raises(AssertionError, match=f"kit DRC of tile bp_tile gives no result: .*{words}"):
        read.of("a")


def test_case_record_reads_back(tmp_path):
    gds = tmp_path / "bp_a.gds"
    gds.write_bytes(b"stand-in")
    built = {"a": Built("a", "bp_a", gds), "b": Built("b", error="CompactError: no room")}
    write_cases(built, tmp_path / "cases.json", SOURCES)
    read = read_cases(["a", "b", "c"], tmp_path / "cases.json", SOURCES)
    print(f"read back {read}")
    assert read["a"] == built["a"] and read["a"].path() == gds
    with pytest.raises(AssertionError, match="b was not built: CompactError: no room"):
        read["b"].path()
    with pytest.raises(AssertionError, match="c was not built: TileError: .* holds no case c"):
        read["c"].path()

    # a GDS that has gone fails its own case only
    gds.unlink()
    read = read_cases(["a"], tmp_path / "cases.json", SOURCES)
    with pytest.raises(AssertionError, match="bp_a.gds of case a is missing"):
        read["a"].path()


@pytest.mark.parametrize("text, words", [
    (None, "cases.json is missing; run make drc-tiles first"),
    ("not json", "is not readable JSON"),
    (json.dumps({"sources": "sources of another tree", "cases": {}}), "made from other sources than these"),
    (json.dumps({"sources": SOURCES, "cases": []}), "cases is not a table"),
    (json.dumps({"sources": SOURCES, "cases": {"a": {"cell": "bp_a"}}}), "gives case a no cell or no GDS"),
])
def test_missing_or_garbled_case_record_fails_its_cases(tmp_path, text, words):
    path = tmp_path / "cases.json"
    if text is not None:
        path.write_text(text)
    read = read_cases(["a"], path, SOURCES)
    with pytest.raises(AssertionError, match=f"a was not built: TileError: .*{words}"):
        read["a"].path()


def test_sources_digest_follows_every_listed_file(tmp_path):
    for name in ("bondpitch/kit/rules.py", "tests/drc_tile.py", "tests/cases/pair_case.stick"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("first\n")
    first = sources_digest(tmp_path)
    (tmp_path / "tests/cases/pair_case.stick").write_text("second\n")
    changed = sources_digest(tmp_path)
    (tmp_path / "tests/cases/notes.txt").write_text("not a source\n")
    print(f"digests {first[:12]}, {changed[:12]}")
    assert changed != first
    assert sources_digest(tmp_path) == changed
