# PNP array tests

import ast
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bondpitch.kit.kit import KitError, kit_root
from bondpitch.kit.layers import load_layers
from bondpitch.kit.magic import CIFIN, PnpRecognition, load_pnp_recognition
from bondpitch.kit.rules import load_rules
from bondpitch.layout.compact import CompactError, compact
from bondpitch.layout.geometry import Box
from bondpitch.layout.pnp import compact_array, kit_recognition
from bondpitch.stick import Centroid, Contact, Empty, parse_stick
from drc_cases import arrays_apart

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
HDL21_PYTHON = ROOT / ".venv-hdl21/bin/python"
PORTS = ["e1", "e2", "vb", "iovss"]


@pytest.fixture(scope="module")
def kit():
    root = kit_root()
    return load_rules(root), load_layers(root)


def block_of(name: str):
    return parse_stick(CASES / f"{name}.stick").blocks[0]


def emitters(placed, net: str | None = None) -> list[Box]:
    # take the p+ Activ inside the base well
    implants = [shape.box for shape in placed.drawing.on("pSD")]
    well = placed.drawing.on("NWell")[0].box
    found = [shape for shape in placed.drawing.on("Activ") if net in (None, shape.net) and shape.box.overlaps(well)
             and any(inside(shape.box, implant) for implant in implants)]
    return sorted(shape.box for shape in found)


def inside(box: Box, outer: Box) -> bool:
    return outer.x0 <= box.x0 and box.x1 <= outer.x1 and outer.y0 <= box.y0 and box.y1 <= outer.y1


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


def test_repeated_groups_fill_an_array_row():
    rows = parse_stick(CASES / "pnp_repeat.stick").blocks[0].arrays["q"]
    print(f"rows {[[entry.net for entry in row.entries] for row in rows]}")
    assert [len(row.entries) for row in rows] == [5, 5, 5]
    assert rows[1].entries == [Contact("vb"), Contact("e2"), Contact("e1"), Contact("e2"), Contact("vb")]


def test_use_renames_array_nets_and_centroids():
    block = parse_stick(CASES / "use" / "pnp_top.stick").blocks[0]
    rows = block.arrays["q"]
    print(f"{block.name}: rows {[[entry.net for entry in row.entries] for row in rows]}")
    assert block.strips[0].well == "vb"
    assert rows[0].entries == [Contact("vb"), Contact("e1"), Contact("vb")]
    assert block.centroids[0].nets == ("e1", "e2")
    assert (block.x, block.y) == (5000, 10000)


# Compaction

def test_units_sit_on_a_grid_apart_for_magic(kit):
    rules, layers = kit
    placed = compact(block_of("pnp_array"), rules, layers)
    reach = kit_recognition().reach
    boxes = emitters(placed)
    xs = sorted({box.x0 for box in boxes})
    ys = sorted({box.y0 for box in boxes})
    gaps_x = {b - a - 1000 for a, b in zip(xs, xs[1:])}
    gaps_y = {b - a - 2000 for a, b in zip(ys, ys[1:])}
    print(f"{len(boxes)} emitters, gaps across {gaps_x} nm, up {gaps_y} nm, Magic reach {reach} nm")
    assert len(boxes) == 25 and len(xs) == 5 and len(ys) == 5
    assert len(gaps_x) == 1 and min(gaps_x) > 2 * reach
    assert min(gaps_y) > 2 * reach


def test_each_emitter_has_its_narrow_nbulay(kit):
    rules, layers = kit
    placed = compact(block_of("pnp_array"), rules, layers)
    markers = [shape.box for shape in placed.drawing.on("nBuLay")]
    limit = 2 * kit_recognition().narrow
    print(f"{len(markers)} nBuLay markers, widths {sorted({box.width for box in markers})} nm, limit {limit} nm")
    assert len(markers) == 25
    for box in emitters(placed):
        assert any(inside(box, marker) for marker in markers)
    assert all(min(box.width, box.height) < limit for box in markers)


def test_every_port_has_a_terminal(kit):
    # the channel geometry of the array is checked with the MOS blocks in tests/test_compact.py
    rules, layers = kit
    placed = compact(block_of("pnp_array"), rules, layers)
    nets = {terminal.net for terminal in placed.terminals}
    print(f"{len(placed.terminals)} terminals on {sorted(nets)} in {len(placed.channels)} channels")
    assert nets == set(PORTS)


def test_wider_magic_reach_widens_the_pitch(kit):
    rules, layers = kit
    base = kit_recognition()
    wider = PnpRecognition(base.reach + 50, base.narrow)
    plain = emitters(compact_array(block_of("pnp_array"), rules, layers, base))
    grown = emitters(compact_array(block_of("pnp_array"), rules, layers, wider))
    pitch = plain[5].x0 - plain[0].x0
    print(f"pitch {pitch} nm at reach {base.reach} nm, {grown[5].x0 - grown[0].x0} nm at {wider.reach} nm")
    assert grown[5].x0 - grown[0].x0 == pitch + 100


def test_two_and_sixteen_share_a_centroid(kit):
    rules, layers = kit
    placed = compact(block_of("pnp_two_sixteen"), rules, layers)
    print(f"e1 emitters {len(emitters(placed, 'e1'))}, e2 emitters {len(emitters(placed, 'e2'))}")
    assert len(emitters(placed, "e1")) == 2 and len(emitters(placed, "e2")) == 16


@pytest.mark.parametrize("name, words", [
    ("pnp_off_centre", "line 8: the units of e1, e2 do not share one centroid (e1 at column 1, row 2; "
                       "e2 at column 2.125, row 2"),
    ("pnp_centroid_absent", "line 6: centroid net e3 has no unit in the array"),
    ("pnp_wide_emitter", "2300 x 2300 nm emitter is 2280 nm or more in both directions, so Magic would not extract"),
    ("pnp_narrow_emitter", "emitter 700 x 2000 nm is under NBL.a (1000 nm)"),
])
def test_compactor_refuses_on_its_line(kit, name, words):
    rules, layers = kit
    with pytest.raises(CompactError) as caught:
        compact(block_of(name), rules, layers)
    print(f"{name}: {caught.value}")
    assert words in str(caught.value)


def test_block_of_empty_sites_keeps_its_grid(kit):
    rules, layers = kit
    block = block_of("pnp_array")
    block.arrays["q"][0].entries[0] = Empty()
    placed = compact(block, rules, layers)
    print(f"{len(emitters(placed))} emitters with one empty site")
    assert len(emitters(placed)) == 24
    assert emitters(placed)[0] == emitters(compact(block_of("pnp_array"), rules, layers))[1]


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
    with pytest.raises(KitError, match=words) as caught:
        load_pnp_recognition(tmp_path)
    print(f"{name or 'no cifinput'}: {caught.value}")


# Schematic helper

def test_schematic_helper_writes_the_matched_line():
    if not HDL21_PYTHON.exists():
        raise AssertionError(f"{HDL21_PYTHON} is missing, so the helper cannot run")
    script = (
        "import io, sys\n"
        f"sys.path.insert(0, {str(ROOT / 'cells')!r})\n"
        "import hdl21 as h\n"
        "from common.devices import pnp_mpa\n"
        "@h.module\n"
        "class probe:\n"
        "    e2, vb, iovss = h.Ports(3)\n"
        "    q2 = pnp_mpa(1.0, 2.0, 8)(c=iovss, b=vb, e=e2)\n"
        "buffer = io.StringIO()\n"
        "h.netlist(probe, buffer, fmt='spice')\n"
        "print(buffer.getvalue())\n"
        "try:\n"
        "    pnp_mpa(0.7, 2.0)\n"
        "except ValueError as error:\n"
        "    print('refused:', error)\n"
    )
    print("netlisting pnp_mpa(1.0, 2.0, 8) with Hdl21")
    result = subprocess.run([str(HDL21_PYTHON), "-c", script], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    joined = re.sub(r"\s*\n\+\s*", " ", result.stdout).replace("'", "")
    written = next(line.strip() for line in joined.splitlines() if line.startswith("xq2"))
    print(written)
    assert written == "xq2 iovss vb e2 pnpMPA w=1u l=2u m=8"
    assert written in (CASES / "pnp_array.spice").read_text()
    assert "refused: pnpMPA emitter 0.7 x 2.0 um would simulate as 1 x 2 um" in result.stdout


# Module imports

def imported_modules(source: str) -> set[str]:
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            found |= {node.module} | {f"{node.module}.{alias.name}" for alias in node.names}
    return found


def test_compactors_import_in_either_order():
    # Run a fresh interpreter per order, because this one already holds both modules.
    for order in (("pnp", "compact"), ("compact", "pnp")):
        script = "; ".join(f"import bondpitch.layout.{name}" for name in order)
        print(f"importing {' then '.join(order)}")
        result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stderr

    # the scan must see an import inside a function, as the old dispatch had
    assert "bondpitch.layout.compact" in imported_modules("def f():\n    from bondpitch.layout.compact import _Rules\n")
    found = imported_modules((ROOT / "bondpitch/layout/pnp.py").read_text())
    print(f"pnp.py: {len(found)} imported names, compact among them: {'bondpitch.layout.compact' in found}")
    assert "bondpitch.layout.compact" not in found


# Kit DRC and extraction

@pytest.fixture(scope="module")
def array_gds(drc_cases):
    return drc_cases["pnp_array"].path()


def test_array_passes_kit_drc(clean_tile):
    counts = clean_tile.of("pnp_array")
    print(f"pnp_array: {sum(counts.values())} DRC errors {counts}")
    assert counts == {}


def test_array_extraction_matches_its_schematic(array_gds):
    extracted = ROOT / "build" / "extracted" / "pnp_array.spice"
    extracted.unlink(missing_ok=True)
    command = ["signoff", "extract", "tests/cases/pnp_array.toml", "pnp_array"]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "wrote build/extracted/pnp_array.spice" in result.stdout
    devices = [line.split() for line in extracted.read_text().splitlines() if line.startswith("X")]
    emitters_found = {}
    for words in devices:
        assert words[4:] == ["pnpMPA", "a=2p", "p=6u"] and words[1:3] == ["iovss", "vb"]
        emitters_found[words[3]] = emitters_found.get(words[3], 0) + 1
    print(f"extracted {len(devices)} pnpMPA, emitters {emitters_found}")
    assert emitters_found == {"e1": 1, "e2": 8, "vb": 16}


def test_arrays_under_nw_b1_apart_fail_drc(kit, planted_tile):
    rules, layers = kit
    _, gap = arrays_apart("pnp_pair_close", rules, layers)
    print(f"base wells {gap} nm apart, NW.b1 {rules.nm('NW.b1')} nm")
    assert gap == rules.nm("NW.b1") - 5
    counts = planted_tile.of("pnp_pair_close")
    print(f"pnp_pair_close: {counts}")
    assert set(counts) == {"NW.b1"}


def test_arrays_nw_b1_apart_pass_drc(kit, clean_tile, planted_tile):
    rules, layers = kit
    _, gap = arrays_apart("pnp_pair", rules, layers)
    print(f"base wells {gap} nm apart, NW.b1 {rules.nm('NW.b1')} nm")
    assert gap == rules.nm("NW.b1")
    assert clean_tile.of("pnp_pair") == {}
    assert planted_tile.of("pnp_pair_close") == {"NW.b1": 1}
