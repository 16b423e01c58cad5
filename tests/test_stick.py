# Stick parser tests

from pathlib import Path

import pytest

from bondpitch.stick import Contact, Empty, Gate, Plain, StickError, parse_stick, parse_text

CASES = Path(__file__).parent / "cases"


def test_reads_the_plan_example():
    cell = parse_stick(CASES / "hv_pair.stick")
    print(f"parsed {cell.name} with {len(cell.blocks)} block")
    block = cell.blocks[0]
    assert cell.name == "bp_hvpair"
    assert (block.name, block.x, block.y) == ("sw", 0, 0)
    n, p = block.strips
    assert (n.kind, n.w, n.l, n.well) == ("hv_nmos", 2000, 450, None)
    assert (p.kind, p.w, p.l, p.well) == ("hv_pmos", 4000, 450, "mid")
    assert block.rows["n"].entries == [Contact("mid"), Gate("en_h"), Contact("padp"), Gate("en_h"), Contact("mid")]
    assert block.rows["n"].joined == [True] * 4
    assert [(track.index, track.net) for track in block.tracks] == [(0, "mid"), (1, "en_h")]


def test_breaks_plain_and_empty_columns():
    cell = parse_stick(CASES / "mixed.stick")
    block = cell.blocks[0]
    assert (block.x, block.y) == (10000, 20000)
    n = block.rows["n"]
    assert n.entries[2] == Plain()
    assert n.entries[8:] == [Empty(), Empty()]
    assert n.joined[4] is False
    assert n.joined[3] is True
    assert block.rows["m"].joined[:2] == [False, False]


def test_default_wells():
    text = "cell c\nblock b at 0 0\nstrip p hv_pmos w=1u l=0.45u\nstrip q lv_pmos w=1u l=0.13u\np: | a [g] b |\nq: | a [g] b |\n"
    p, q = parse_text(text).blocks[0].strips
    assert (p.well, q.well) == ("iovdd", "vdd")


def test_several_blocks_keep_their_own_strips():
    text = (
        "cell c\nblock one at 0 0\nstrip n lv_nmos w=1u l=0.13u\nn: | a [g] b |\n"
        "block two at 5 0\nstrip n lv_nmos w=2u l=0.13u\nn: | a [g] b [h] c |\n"
    )
    one, two = parse_text(text).blocks
    assert (one.strips[0].w, two.strips[0].w) == (1000, 2000)
    assert (one.columns, two.columns) == (3, 5)


@pytest.mark.parametrize(
    "name, line, words",
    [
        ("bad_kind", 3, "unknown strip kind 'hv_nfet'"),
        ("bad_size", 3, "bad width '2x'"),
        ("missing_unit", 3, "has no unit"),
        ("unknown_row", 5, "row for unknown strip 'q'"),
        ("unequal_columns", 5, "unequal column counts"),
        ("unbalanced", 4, "unbalanced brackets"),
        ("unbalanced_close", 4, "unbalanced brackets"),
        ("strip_no_row", 4, "strip 'p' has no row"),
        ("bad_net", 4, "'3b' is not an identifier"),
        ("nmos_well", 3, "well= is only allowed on a PMOS strip"),
        ("pnp_no_base", 3, "strip 'q' has no base="),
        ("pnp_well_option", 3, "well= is only allowed on a PMOS strip"),
        ("pnp_base_on_mos", 3, "base= is only allowed on a pnp_mpa strip"),
        ("pnp_mixed_block", 4, "must be the only strip of its block"),
        ("pnp_bad_row", 5, "a pnp_mpa row holds emitter nets and '.', not '[e1]'"),
        ("pnp_short_row", 5, "row of 'q' has 2 sites, its first row 3"),
        ("pnp_lone_centroid", 5, "expected 'centroid NET NET ...'"),
    ],
)
def test_errors_name_file_line_and_fault(name, line, words):
    path = CASES / f"{name}.stick"
    with pytest.raises(StickError) as caught:
        parse_stick(path)
    print(f"{name}: {caught.value}")
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert words in str(caught.value)


@pytest.mark.parametrize(
    "text, words",
    [
        ("", "no cell line"),
        ("block b at 0 0\n", "must start with a cell line"),
        ("cell c\nstrip n lv_nmos w=1u l=0.13u\n", "outside a block"),
        ("cell c\nblock b at 0 0\nstrip n lv_nmos w=1u\nn: | a [g] b |\n", "has no l="),
        ("cell c\nblock b at 0 0\nstrip n lv_nmos w=0u l=0.13u\nn: | a [g] b |\n", "must be positive"),
        ("cell c\nblock b at 0 0\nstrip n lv_nmos w=1u l=0.13u\nn: | a [[g]] b |\n", "unbalanced brackets"),
        ("cell c\nblock b at 0 0\nstrip r rppd w=1u l=1u\nr: | a [g] b |\n", "has a poly crossing"),
        ("cell c\nblock b at 0 0\nstrip n lv_nmos w=1u l=0.13u\nn: | a [g] b |\ntrack m9 0 a\n", "unknown track layer"),
        ("cell c\nblock b at 0 0\nstrip n lv_nmos w=1u l=0.13u\nn: | a [g] b |\nwire a b\n", "unknown statement"),
        ("cell c\nblock b at 0 0\n", "has no strip"),
    ],
)
def test_garbled_input_fails(text, words):
    with pytest.raises(StickError) as caught:
        parse_text(text, "case.stick")
    assert words in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(StickError, match="no such stick file"):
        parse_stick(tmp_path / "absent.stick")


def test_repeat_group_is_written_out():
    row = parse_stick(CASES / "repeat.stick").blocks[0].rows["n"]
    assert [type(entry) for entry in row.entries[:3]] == [Contact, Gate, Contact]
    assert len(row.entries) == 1 + 4 * 3
    assert sum(isinstance(entry, Gate) for entry in row.entries) == 6


@pytest.mark.parametrize("name", ["repeat_no_count", "repeat_zero"])
def test_bad_repeat_fails(name):
    with pytest.raises(StickError, match=f"{name}.stick:4"):
        parse_stick(CASES / f"{name}.stick")


def test_use_places_and_renames_another_file():
    cell = parse_stick(CASES / "use" / "top.stick")
    assert [block.name for block in cell.blocks] == ["own", "bp_part_pair"]
    pair = cell.blocks[1]
    assert (pair.x, pair.y) == (10000, 20000)
    assert pair.rows["n"].entries[0] == Contact("c")
    assert pair.rows["n"].entries[1] == Gate("b")
    assert pair.strips[1].well == "iovdd"
    assert pair.tracks[0].net == "c"


@pytest.mark.parametrize("name, words", [
    ("absent", "no stick file"),
    ("loop", "loop.stick uses itself"),
    ("unknown_port", "has no net nothing"),
    ("twice", "defined twice"),
    ("no_at", "expected 'use FILE at X Y"),
    ("bad_rename", "expected PORT=NET"),
])
def test_bad_use_fails(name, words):
    with pytest.raises(StickError, match=words):
        parse_stick(CASES / "use" / f"{name}.stick")


def test_resistor_head_metal_option():
    cell = parse_text("cell bp_r\nblock r at 0 0\nstrip r rppd w=5u l=3.3u head=1.5u\nr: | a ~ b |\n")
    assert cell.blocks[0].strips[0].head == 1500


@pytest.mark.parametrize("line, words", [
    ("strip n hv_nmos w=1u l=0.45u head=1u", "only allowed on a resistor strip"),
    ("strip r rppd w=5u l=3.3u head=1", "has no unit"),
])
def test_bad_head_option_fails(line, words):
    row = "n: | a [g] b |" if "nmos" in line else "r: | a ~ b |"
    with pytest.raises(StickError, match=words):
        parse_text(f"cell bp_r\nblock r at 0 0\n{line}\n{row}\n")
