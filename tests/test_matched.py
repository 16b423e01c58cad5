# Capacitor strips and matched groups

import os
import subprocess
from pathlib import Path

import pytest

from bondpitch.kit.rules import load_rules
from bondpitch.layout.compact import CompactError, compact, order_columns
from bondpitch.stick import Contact, StickError, parse_stick, parse_text
from bondpitch.stick.model import Match
from conftest import HDL21_PYTHON

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CASES = Path(__file__).parent / "cases"
PAIR = "cell c\nblock b at 0 0\nstrip n hv_nmos w=2u l=1u\n"
RESISTOR = "cell c\nblock b at 0 0\nstrip r rppd w=1u l=4u\n"


@pytest.fixture(scope="module")
def rules():
    return load_rules(KIT)


def fails_at(text: str, line: int, words: str, rules=None):
    # parse, and compact when rules are given, then name the line of the fault
    with pytest.raises((StickError, CompactError)) as caught:
        cell = parse_text(text, "case.stick")
        if rules is not None:
            compact(cell.blocks[0], rules)
    print(f"refused: {caught.value}")
    assert str(caught.value).startswith(f"case.stick:{line}: ")
    assert words in str(caught.value)
    return caught.value


# Capacitor strips

def test_cap_strip_is_read():
    block = parse_stick(CASES / "cap_case.stick").blocks[0]
    n, p = block.strips
    print(f"strips {n.kind} l={n.l} nm, {p.kind} well {p.well}")
    assert (n.kind, n.w, n.l, n.well, n.polarity) == ("hv_ncap", 5000, 8000, None, "n")
    assert (p.kind, p.well, p.polarity, p.thick) == ("hv_pcap", "iovdd", "p", True)


@pytest.mark.parametrize("strip, row, line, words", [
    ("strip c hv_ncap w=5u l=8u", "c: | iovss [bias] iovss [bias] vss |", 4, "has 2 plate nets (iovss, vss)"),
    ("strip c hv_ncap w=5u l=8u", "c: | iovss [bias] iovss [bias2] iovss |", 4, "has 2 gate nets (bias, bias2)"),
    ("strip c hv_ncap w=5u l=8u", "c: | iovss [iovss] iovss |", 4, "has its gate on its plate net iovss"),
    ("strip c hv_ncap w=5u l=8u", "c: | iovss ~ iovss |", 4, "has no gate"),
    ("strip c hv_pcap w=5u l=8u well=iovdd", "c: | iovdd [bias] iovdd |", 3, "well= is only allowed on a PMOS strip"),
    ("strip c hv_ncap w=5u l=8", "c: | iovss [bias] iovss |", 3, "has no unit"),
    ("strip c hv_ncap w=5u l=8u head=1u", "c: | iovss [bias] iovss |", 3, "only allowed on a resistor strip"),
    ("strip c hv_ncaps w=5u l=8u", "c: | iovss [bias] iovss |", 3, "unknown strip kind 'hv_ncaps'"),
])
def test_garbled_cap_strip_fails(strip, row, line, words):
    fails_at(f"cell c\nblock b at 0 0\n{strip}\n{row}\n", line, words)


def test_short_cap_gate_fails(rules):
    fails = "cell c\nblock b at 0 0\nstrip c hv_ncap w=5u l=0.44u\nc: | iovss [bias] iovss |\n"
    print("hv_ncap with a 0.44 µm gate")
    with pytest.raises(CompactError, match="gate length 440 nm is under Gat.a3"):
        compact(parse_text(fails).blocks[0], rules)


@pytest.mark.parametrize("length, passes", [(9440, True), (9445, False)])
def test_long_cap_strip_fails_latch_up_distance(rules, length, passes):
    # four 9.44 µm gates reach 20 µm from the taps, one grid step longer goes past LU.b
    text = f"cell c\nblock b at 0 0\nstrip c hv_ncap w=5u l={length / 1000}u\nc: | iovss {{[bias] iovss}}*4 |\n"
    block = parse_text(text).blocks[0]
    print(f"four gates of {length} nm")
    if passes:
        compact(block, rules)
        return
    with pytest.raises(CompactError, match="lies 20010 nm from its taps, over LU.b"):
        compact(block, rules)


def test_cap_helper_writes_the_case_netlists(tmp_path):
    if not HDL21_PYTHON.exists():
        raise AssertionError(f"{HDL21_PYTHON} is missing, so the schematics cannot be built")
    print("writing the case schematics with Hdl21")
    subprocess.run([str(HDL21_PYTHON), str(CASES / "matched_schematics.py"), str(tmp_path)], check=True)
    for name in ("bp_cap_case", "bp_pair_case", "bp_rppd_case"):
        assert (tmp_path / f"{name}.spice").read_text() == (CASES / f"{name}.spice").read_text(), name
    cap = (CASES / "bp_cap_case.spice").read_text()
    assert "xn iovss bias iovss iovss sg13_hv_nmos w=10u l=8u ng=2 m=1" in cap


def test_cap_helper_refuses_a_long_gate():
    script = ("import sys; sys.path.insert(0, 'cells')\n"
              "from common.devices import hv_ncap\n"
              "hv_ncap(5.0, 10.5)\n")
    if not HDL21_PYTHON.exists():
        raise AssertionError(f"{HDL21_PYTHON} is missing, so the helper cannot run")
    result = subprocess.run([str(HDL21_PYTHON), "-c", script], cwd=CASES.parents[1], capture_output=True, text=True)
    print(result.stderr.strip().splitlines()[-1])
    assert result.returncode != 0
    assert "capacitor gate length 10.5 um is outside 0.45 to 10 um" in result.stderr


# Match lines

def test_match_line_is_read():
    block = parse_stick(CASES / "pair_case.stick").blocks[0]
    print(f"matches of {block.name}: {block.matches}")
    assert block.matches == [Match(("da", "db"), "centroid", "iovss", 6, str(CASES / "pair_case.stick"))]


def test_use_renames_matched_nets(rules):
    block = parse_stick(CASES / "use" / "match_top.stick").blocks[0]
    match = block.matches[0]
    print(f"renamed match {match}")
    assert (match.nets, match.dummy) == (("da", "db"), "iovss")
    assert match.where.endswith("match_part.stick:5")
    compact(block, rules)


@pytest.mark.parametrize("lines, line, words", [
    ("match", 5, "expected 'match NET NET ... interdigitated|centroid [dummy=NET] [by=diffusion]'"),
    ("match centroid", 5, "a match names at least two nets"),
    ("match da centroid", 5, "a match names at least two nets"),
    ("match da db", 5, "match order 'db' is not interdigitated or centroid"),
    ("match da db diagonal", 5, "match order 'diagonal' is not interdigitated or centroid"),
    ("match da db centroid dummies=iovss", 5, "bad match option 'dummies=iovss'"),
    ("match da db centroid dummy=", 5, "net name '' is not an identifier"),
    ("match da db centroid dummy=iovss dummy=iovss", 5, "option 'dummy' given twice"),
    ("match da db centroid by=gate", 5, "match option 'by=gate' is not by=diffusion"),
    ("match da db centroid by=diffusion by=diffusion", 5, "option 'by' given twice"),
    ("match da da centroid", 5, "net 'da' is named twice in one match"),
    ("match da 2b centroid", 5, "net name '2b' is not an identifier"),
    ("match da db centroid dummy=da", 5, "dummy net 'da' is also a matched net"),
    ("match da zz centroid", 5, "matched net 'zz' is in no row of block 'b'"),
    ("match da db centroid dummy=vss", 5, "matched net 'vss' is in no row of block 'b'"),
    ("match da db centroid\nmatch db g interdigitated", 6, "net 'db' is matched twice in block 'b'"),
])
def test_garbled_match_line_fails(lines, line, words):
    row = "n: | iovss [iovss] iovss [g] da [g] iovss [g] db [g] iovss [iovss] iovss |"
    fails_at(f"{PAIR}{row}\n{lines}\n", line, words)


def test_match_outside_a_block_fails():
    fails_at("cell c\nmatch a b centroid\n", 2, "'match' outside a block")


# Written order

def test_matched_block_keeps_its_written_order():
    block = parse_stick(CASES / "rppd_case.stick").blocks[0]
    kept = [entry.net for entry in order_columns(block)[0][0] if isinstance(entry, Contact)]
    block.matches = []
    regrouped = [entry.net for entry in order_columns(block)[0][0] if isinstance(entry, Contact)]
    print(f"kept {kept}\nregrouped without the match line {regrouped}")
    assert kept == ["iovss", "iovss", "a1", "a2", "b1", "b2", "a1", "a2", "b1", "b2", "iovss", "iovss"]
    assert regrouped != kept


# Drawn order checks

@pytest.mark.parametrize("name", ["pair_case", "rppd_case"])
def test_case_orders_pass(rules, name):
    block = parse_stick(CASES / f"{name}.stick").blocks[0]
    print(f"compacting {name}")
    compact(block, rules)


DIFF_GOOD = "| tail [tail] outn [inp] tail [inn] outp [inn] tail [inp] outn [tail] tail |"
DIFF_LEFT = "| tail [tail] outn [inp] tail [inn] outp | | outn [inp] tail [inn] outp [tail] tail |"
DIFF_RIGHT = "| tail [tail] outp [inn] tail [inp] outn | | outp [inn] tail [inp] outn [tail] tail |"
RES_GOOD = "| d ~ d | | a1 ~ a2 | | b1 ~ b2 | | b1 ~ b2 | | a1 ~ a2 | | d ~ d |"
RES_LEFT = "| d ~ d | | a1 ~ a2 | | b1 ~ b2 | | a1 ~ a2 | | b1 ~ b2 | | d ~ d |"
RES_RIGHT = "| d ~ d | | b1 ~ b2 | | a1 ~ a2 | | b1 ~ b2 | | a1 ~ a2 | | d ~ d |"


@pytest.mark.parametrize("head, row, match", [
    (PAIR, f"n: {DIFF_GOOD}", "match inp inn centroid dummy=tail"),
    (RESISTOR, f"r: {RES_GOOD}", "match a1 b1 centroid dummy=d"),
])
def test_common_centroid_passes(rules, head, row, match):
    print(f"{row}\n{match}")
    compact(parse_text(f"{head}{row}\n{match}\n").blocks[0], rules)


@pytest.mark.parametrize("head, row, match, side", [
    (PAIR, f"n: {DIFF_LEFT}", "match inp inn centroid dummy=tail", "left"),
    (PAIR, f"n: {DIFF_RIGHT}", "match inp inn centroid dummy=tail", "right"),
    (RESISTOR, f"r: {RES_LEFT}", "match a1 b1 centroid dummy=d", "left"),
    (RESISTOR, f"r: {RES_RIGHT}", "match a1 b1 centroid dummy=d", "right"),
])
def test_centroid_broken_by_one_column_fails(rules, head, row, match, side):
    first = match.split()[1]
    print(f"{row}\n{match}")
    error = fails_at(f"{head}{row}\n{match}\n", 5, f"the centroid of {first} lies", rules)
    assert f"µm {side} of the centroid of" in str(error)


def test_cross_coupled_rows_share_a_centroid(rules):
    text = (f"{PAIR}strip m hv_nmos w=2u l=1u\n"
            "n: | tail [tail] outn [inp] tail [inn] outp [tail] tail |\n"
            "m: | tail [tail] outp [inn] tail [inp] outn [tail] tail |\n"
            "match inp inn centroid dummy=tail\n")
    print("two rows, inp inn over inn inp")
    compact(parse_text(text).blocks[0], rules)


def test_stacked_rows_fail_the_vertical_centroid(rules):
    text = (f"{PAIR}strip m hv_nmos w=2u l=1u\n"
            "n: | tail [inp] outn [inp] tail |\n"
            "m: | tail [inn] outp [inn] tail |\n"
            "match inp inn centroid\n")
    error = fails_at(text, 7, "the centroid of inp lies", rules)
    assert "below the centroid of inn" in str(error)


def test_rows_of_unequal_size_fail(rules):
    text = (f"{PAIR}strip m hv_nmos w=2.5u l=1u\n"
            "n: | tail [tail] outn [inp] tail [inn] outp [tail] tail |\n"
            "m: | tail [tail] outp [inn] tail [inp] outn [tail] tail |\n"
            "match inp inn centroid dummy=tail\n")
    fails_at(text, 7, "the matched nets lie on strips of unequal kind or size (m, n)", rules)


@pytest.mark.parametrize("row, match, words", [
    ("| tail [tail] outn [inp] tail [inn] outp [inn] tail [tail] tail |", "match inp inn centroid",
     "the counts of gates differ (inp 1, inn 2)"),
    ("| tail [tail] outn [inp] tail [inn] outp [inn] tail [inp] outn |", "match inp inn centroid dummy=tail",
     "has no dummy gate on tail right of column 9"),
    ("| tail [inp] outn [inn] tail [inn] outp [inp] tail [tail] tail |", "match inp inn centroid dummy=tail",
     "has no dummy gate on tail left of column 1"),
    ("| tail [tail] tail | | outn [inp] tail [inn] outp [inn] tail [inp] outn [tail] tail |",
     "match inp inn centroid dummy=tail", "the dummy gate in column 1 of strip 'n' does not share the diffusion"),
    ("| outn [tail] outn [inp] tail [inn] outp [inn] tail [inp] outn [tail] tail |",
     "match inp inn centroid dummy=tail", "the dummy gate in column 1 of strip 'n' has no diffusion on tail"),
    ("| tail [g] da [g] db [g] tail |", "match da db centroid", "belongs to both da and db"),
])
def test_mos_order_faults_fail(rules, row, match, words):
    print(f"{row}\n{match}")
    fails_at(f"{PAIR}n: {row}\n{match}\n", 5, words, rules)


# A mirror's devices share their gate net, so only their drains tell them apart.
MIRROR_GOOD = "| iovss [iovss] mirror [mirror] iovss [mirror] amp [mirror] iovss [mirror] mirror [iovss] iovss |"
MIRROR_LEFT = "| iovss [iovss] iovss [mirror] mirror [mirror] iovss [mirror] amp [mirror] iovss [iovss] iovss |"


def test_mirror_matched_by_its_drains_passes(rules):
    print(f"{MIRROR_GOOD}\nmatch mirror amp centroid dummy=iovss by=diffusion")
    compact(parse_text(f"{PAIR}n: {MIRROR_GOOD}\nmatch mirror amp centroid dummy=iovss by=diffusion\n").blocks[0], rules)


@pytest.mark.parametrize("row, match, words", [
    (MIRROR_GOOD, "match mirror amp centroid dummy=iovss", "belongs to both mirror and amp"),
    (MIRROR_LEFT, "match mirror amp centroid dummy=iovss by=diffusion", "the centroid of mirror lies"),
    (MIRROR_LEFT, "match amp mirror centroid dummy=iovss by=diffusion", "the centroid of amp lies"),
])
def test_mirror_order_faults_fail(rules, row, match, words):
    print(f"{row}\n{match}")
    fails_at(f"{PAIR}n: {row}\n{match}\n", 5, words, rules)


def test_resistor_matched_by_diffusion_fails(rules):
    fails_at(f"{RESISTOR}r: {RES_GOOD}\nmatch a1 b1 centroid dummy=d by=diffusion\n", 5,
             "by=diffusion counts gates, and strip 'r' is a resistor strip", rules)


@pytest.mark.parametrize("row, words", [
    (RES_GOOD, "has groups of unequal size (a1x1 b1x2 a1x1)"),
    ("| d ~ d | | a1 ~ a2 | | a1 ~ a2 | | b1 ~ b2 | | b1 ~ b2 | | d ~ d |", "places its nets side by side"),
    ("| d ~ d | | a1 ~ a2 | | b1 ~ b2 | | a1 ~ a2 | | b1 ~ b2 | | a1 ~ a2 | | d ~ d |", "the counts of segments differ (a1 3, b1 2)"),
    ("| d ~ d | | a1 ~ a2 | | b1 ~ b2 | | a1 ~ a2 | | b1 ~ b2 |", "has no dummy segment on d right of column 13"),
    ("| d ~ d | | a1 ~ b1 | | a1 ~ a2 | | b1 ~ b2 | | d ~ d |", "belongs to both a1 and b1"),
])
def test_resistor_order_faults_fail(rules, row, words):
    print(f"{row}\nmatch a1 b1 interdigitated dummy=d")
    fails_at(f"{RESISTOR}r: {row}\nmatch a1 b1 interdigitated dummy=d\n", 5, words, rules)


def test_three_way_interdigitation_passes(rules):
    row = "| d ~ d | {| a ~ o | | b ~ o | | c ~ o |}*2 | d ~ d |"
    print(row)
    compact(parse_text(f"{RESISTOR}r: {row}\nmatch a b c interdigitated dummy=d\n").blocks[0], rules)
