# PNP array tests

import shutil
from pathlib import Path

import pytest

from bondpitch.kit.kit import KitError, kit_root
from bondpitch.kit.magic import CIFIN, load_pnp_recognition
from bondpitch.stick import Centroid, Contact, StickError, parse_stick

CASES = Path(__file__).parent / "cases"


# Stick format

def test_reads_an_array_with_its_centroid():
    cell = parse_stick(CASES / "pnp_array.stick")
    block = cell.blocks[0]
    strip = block.strips[0]
    rows = block.arrays["q"]
    print(f"{cell.name}: {len(rows)} rows of {block.columns} sites, base {strip.well}")
    assert (strip.kind, strip.w, strip.l, strip.well) == ("pnp_mpa", 1000, 2000, "vb")
    assert block.rows == {}
    assert [len(row.entries) for row in rows] == [5] * 5
    assert rows[2].entries[2] == Contact("e1")
    assert sum(entry == Contact("e2") for row in rows for entry in row.entries) == 8
    assert block.centroids == [Centroid(("e1", "e2"), 10)]


@pytest.mark.parametrize(
    "name, line, words",
    [
        ("pnp_no_base", 3, "strip 'q' has no base="),
        ("pnp_well_option", 3, "well= is only allowed on a PMOS strip"),
        ("pnp_base_on_mos", 3, "base= is only allowed on a pnp_mpa strip"),
        ("pnp_mixed_block", 4, "must be the only strip of its block"),
        ("pnp_bad_row", 5, "a pnp_mpa row holds emitter nets and '.', not '[e1]'"),
        ("pnp_short_row", 5, "row of 'q' has 2 sites, its first row 3"),
        ("pnp_lone_centroid", 5, "expected 'centroid NET NET ...'"),
    ],
)
def test_garbled_strip_or_row_names_its_line(name, line, words):
    path = CASES / f"{name}.stick"
    with pytest.raises(StickError) as caught:
        parse_stick(path)
    print(f"{name}: {caught.value}")
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert words in str(caught.value)


def test_use_renames_array_nets_and_centroids():
    block = parse_stick(CASES / "use" / "pnp_top.stick").blocks[0]
    rows = block.arrays["q"]
    print(f"{block.name}: rows {[[entry.net for entry in row.entries] for row in rows]}")
    assert block.strips[0].well == "vb"
    assert rows[0].entries == [Contact("vb"), Contact("e1"), Contact("vb")]
    assert block.centroids[0].nets == ("e1", "e2")
    assert (block.x, block.y) == (5000, 10000)


# Magic's recognition read from the kit

def test_recognition_comes_from_the_kit():
    recognition = load_pnp_recognition(kit_root())
    print(f"Magic reach {recognition.reach} nm, nBuLay shrink {recognition.narrow} nm from {recognition.source}")
    assert (recognition.reach, recognition.narrow) == (1050, 1140)


@pytest.mark.parametrize("name, words", [
    (None, "kit file libs.tech/magic/ihp-sg13g2-cifin.tech is missing"),
    ("magic_no_pnparea", "has no templayer pnparea"),
    ("magic_centimicrons", "does not give its distances in nanometers"),
])
def test_unreadable_recognition_fails(tmp_path, name, words):
    if name:
        target = tmp_path / CIFIN
        target.parent.mkdir(parents=True)
        shutil.copy(CASES / f"{name}.tech", target)
    with pytest.raises(KitError, match=words):
        load_pnp_recognition(tmp_path)
