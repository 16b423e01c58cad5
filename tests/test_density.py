# Current-density report

from fractions import Fraction

import pytest

from bondpitch.bench import density
from bondpitch.bench.density import (DensityError, Shapes, by_cuts, by_width, comb_checks, gate_shares, read_limits,
                                     report, resistor_checks, resistor_shares, table, tail_current, worst)
from bondpitch.build import ROOT, layout
from bondpitch.kit.frame import load_frame
from bondpitch.kit.kit import kit_root
from bondpitch.kit.layers import load_layers
from bondpitch.kit.rules import load_rules
from bondpitch.layout.compact import compact
from bondpitch.layout.geometry import Box, Drawing
from bondpitch.stick import parse_stick, parse_text

CURRENT = 4.54
RESISTOR = ("cell c\nblock r at 0 0\nstrip r rppd w=10u l=6.6u head=2.5u\nr: | a ~ b ~ a ~ b ~ a |\n"
            "comb a left\ncomb b right\n")
REGION = Box(0, 0, 10000, 60000)


@pytest.fixture(scope="module")
def limits():
    return read_limits()


@pytest.fixture(scope="module")
def rules():
    return load_rules(kit_root())


# Limits

@pytest.mark.parametrize("layer, width, current, passes", [
    ("Metal2", 2270, 4.54, True),
    ("Metal2", 2270, 4.541, False),
    ("Metal2", 2265, 4.54, False),
    ("rppd", 10000, 12.0, True),
    ("rppd", 10000, 12.001, False),
])
def test_width_just_past_the_per_um_limit_fails(limits, layer, width, current, passes):
    check = by_width("line", limits[layer], width, current)
    print(f"{layer} {check.figure} with {current} mA against {check.limit:.3f} mA")
    assert check.passes is passes


@pytest.mark.parametrize("current, passes", [(0.36, True), (0.361, False)])
def test_narrow_metal1_is_held_to_its_per_line_limit(limits, current, passes):
    check = by_width("column", limits["Metal1"], 210, current)
    print(f"Metal1 {check.figure} with {current} mA against {check.limit:.3f} mA")
    assert check.limit == pytest.approx(0.36)
    assert check.passes is passes


@pytest.mark.parametrize("width, limit", [(160, 0.36), (360, 0.36), (365, 0.365), (2500, 2.5)])
def test_metal1_limit_either_side_of_the_narrow_range(limits, width, limit):
    assert limits["Metal1"].width(width) == pytest.approx(limit)


def test_metal_narrower_than_any_rated_line_fails(limits):
    with pytest.raises(DensityError, match="Metal1 0.155 µm wide is narrower than any line"):
        limits["Metal1"].width(155)


@pytest.mark.parametrize("layer, count, current, passes", [
    ("Via1", 12, 4.8, True),
    ("Via1", 12, 4.801, False),
    ("Via1", 11, 4.54, False),
    ("Cont", 16, 4.8, True),
    ("Cont", 15, 4.54, False),
])
def test_cut_count_just_past_its_limit_fails(limits, layer, count, current, passes):
    check = by_cuts("array", limits[layer], count, current)
    print(f"{count} {layer} with {current} mA against {check.limit:.3f} mA")
    assert check.passes is passes


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_margin_in_either_order(limits, order):
    # the end head has fewer cuts but carries half the current of the middle one
    end = by_cuts("end head", limits["Via1"], 30, CURRENT / 4)
    middle = by_cuts("middle head", limits["Via1"], 50, CURRENT / 2)
    print(f"margins {end.margin:.2f} and {middle.margin:.2f}")
    assert worst([end, middle][::order]) is middle


def test_worst_of_nothing_fails():
    with pytest.raises(DensityError, match="no element to rate"):
        worst([])


@pytest.mark.parametrize("old, new, words", [
    ("[Via2]\nper_cut = 0.4\n", "", "gives no limit for Via2"),
    ("[Metal1]\nper_um = 1.0", "[Metal1]\nper_cut = 1.0", "gives no per_um limit for Metal1"),
    ("[Cont]\nper_cut = 0.3", '[Cont]\nper_cut = "0.3"', "Cont\\] per_cut = '0.3' is not a positive number"),
    ("[rppd]\nper_um = 1.2", "[rppd]\nper_um = -1.2", "is not a positive number"),
    ("line_um = [0.16, 0.36]\n", "", "must give per_line and line_um together"),
    ("line_um = [0.16, 0.36]", "line_um = [0.36, 0.16]", "runs from 0.36 down to 0.16"),
    ("[Via1]", "[Via1", "is not readable TOML"),
])
def test_missing_or_garbled_limit_fails(tmp_path, old, new, words):
    text = density.LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DensityError, match=words):
        read_limits(path)


def test_missing_limit_table_fails(tmp_path):
    with pytest.raises(DensityError, match="cannot be read"):
        read_limits(tmp_path / "limits.toml")


def test_tail_current_comes_from_the_specification():
    assert tail_current() == pytest.approx(CURRENT)


@pytest.mark.parametrize("rows, words", [
    ('[[spec]]\nname = "tx_vod"\nunit = "mV"\nmax = 454\n', "holds 0 rows named tx_tail"),
    ('[[spec]]\nname = "tx_tail"\nunit = "A"\nmax = 0.00454\n', "is not in mA"),
    ('[[spec]]\nname = "tx_tail"\nunit = "mA"\nmin = 2.47\n', "row tx_tail max = None is not a positive number"),
])
def test_missing_or_garbled_tail_row_fails(tmp_path, rows, words):
    path = tmp_path / "limits.toml"
    path.write_text(rows)
    with pytest.raises(DensityError, match=words):
        tail_current(path)


# Shares

def test_middle_heads_carry_twice_the_end_heads():
    heads, total = resistor_shares(parse_text(RESISTOR).blocks[0])
    print([(head.net, head.touches, str(head.share)) for head in heads])
    assert total == 4
    assert [head.touches for head in heads] == [1, 2, 2, 2, 1]
    assert [head.share for head in heads] == [Fraction(1, 4), Fraction(1, 2), Fraction(1, 2), Fraction(1, 2),
                                              Fraction(1, 4)]


def test_body_between_heads_of_one_net_fails():
    text = RESISTOR.replace("| a ~ b ~ a ~ b ~ a |", "| a ~ a ~ b ~ a |")
    with pytest.raises(DensityError, match="do not all join the same two nets"):
        resistor_shares(parse_text(text).blocks[0])


def test_nmos_columns_share_the_fingers_evenly():
    text = "cell c\nblock g at 0 0\nstrip n hv_nmos w=10u l=0.45u\nn: | a {[g] b [g] a}*2 |\ncomb a left\ncomb b right\n"
    columns = gate_shares(parse_text(text).blocks[0])
    print([(column.net, column.touches, str(column.share)) for column in columns])
    assert [column.touches for column in columns] == [1, 2, 2, 2, 1]
    assert [column.share for column in columns] == [Fraction(1, 4), Fraction(1, 2), Fraction(1, 2), Fraction(1, 2),
                                                    Fraction(1, 4)]


def test_series_halves_each_carry_the_whole_current():
    row = "| a [g] m [g] b [g] m [g] a |"
    text = (f"cell c\nblock g at 0 0\nstrip p hv_pmos w=10u l=0.4u well=m\nstrip q hv_pmos w=10u l=0.4u well=m\n"
            f"p: {row}\nq: {row}\ncomb a left\ncomb b right\n")
    columns = gate_shares(parse_text(text).blocks[0])
    print([(column.strip, column.net, str(column.share)) for column in columns])

    # each half has 4 gates over both strips, and the middle contact passes the current of both halves
    quarter, half = Fraction(1, 4), Fraction(1, 2)
    assert [column.share for column in columns] == [quarter, half, half, half, quarter] * 2


@pytest.mark.parametrize("rows, words", [
    ("n: | a [g] b | . .\nm: | a [g] x [g] b |\n", "do not make one series chain from a to b"),
    ("n: | a [g] b | . .\nm: | a [g] a [g] b |\n", "strip m: the gate in column 2 does not join contacts of two nets"),
    ("n: | a [g] b | . .\nm: | b [g] x [g] y |\n", "do not make one series chain from a to b"),
])
def test_gates_off_one_series_chain_fail(rows, words):
    text = ("cell c\nblock g at 0 0\nstrip n hv_nmos w=10u l=0.45u\nstrip m hv_nmos w=10u l=0.45u\n"
            f"{rows}comb a left\ncomb b right\n")
    with pytest.raises(DensityError, match=words):
        gate_shares(parse_text(text).blocks[0])


# Combs

def comb(bands: list[tuple[int, int, int]], spine: bool = True) -> Shapes:
    # bands of net padp out to a spine at x 15 µm, each as (bottom, top, Via2 count)
    drawing = Drawing("c")
    if spine:
        drawing.add("Metal3", Box(15000, 0, 20000, 60000), "padp")
    for y0, y1, count in bands:
        drawing.add("Metal1", Box(1000, y0, 1210, y1), "padp")
        drawing.add("Via1", Box(1010, y0 + 100, 1200, y0 + 290), "padp")
        drawing.add("Metal2", Box(500, y0, 20000, y1), "padp")
        for index in range(count):
            drawing.add("Via2", Box(15100 + index * 400, y0 + 100, 15290 + index * 400, y0 + 290), "padp")
    return Shapes(drawing)


@pytest.mark.parametrize("order", [1, -1])
def test_least_band_and_via2_array_in_either_order(limits, order):
    bands = [(1000, 5780, 12), (20000, 24880, 9)][::order]
    checks = comb_checks(comb(bands), "padp", {"blk": REGION}, {"blk": 2}, limits, CURRENT)
    print(table(checks, CURRENT))
    spine, band, via2 = checks
    assert spine.figure == "5.000 µm" and spine.limit == pytest.approx(10.0)
    assert band.figure == "4.780 µm" and "least of 2" in band.element
    assert via2.figure == "9 cuts" and "least of 2 arrays" in via2.element


def test_net_without_a_spine_fails(limits):
    with pytest.raises(DensityError, match="net padp has no Metal3 spine over its bands"):
        comb_checks(comb([(1000, 5780, 12)], spine=False), "padp", {"blk": REGION}, {"blk": 1}, limits, CURRENT)


def test_band_without_via2_fails(limits):
    with pytest.raises(DensityError, match="net padp has no Via2 where its bands meet the spine below y 24.88"):
        comb_checks(comb([(1000, 5780, 12), (20000, 24880, 0)]), "padp", {"blk": REGION}, {"blk": 2}, limits, CURRENT)


def test_missing_band_fails(limits):
    with pytest.raises(DensityError, match="net padp has 1 Metal2 bands in block blk, where its stick asks for 2"):
        comb_checks(comb([(1000, 5780, 12)]), "padp", {"blk": REGION}, {"blk": 2}, limits, CURRENT)


# Resistor heads

def test_head_without_via1_fails(rules, limits):
    block = parse_text(RESISTOR).blocks[0]
    placed = compact(block, rules)
    with pytest.raises(DensityError, match="r.r head 1 \\(a, 1 of 4 bodies\\) has no Via1"):
        resistor_checks(block, Shapes(placed.drawing), placed.drawing.bounds(), limits, CURRENT)


def test_one_via1_a_head_fails_at_the_middle_heads(rules, limits):
    block = parse_text(RESISTOR).blocks[0]
    placed = compact(block, rules)
    for shape in list(placed.drawing.shapes):
        if shape.layer == "Metal1" and shape.net:
            placed.drawing.add("Via1", Box(shape.box.x0 + 100, shape.box.y0 + 100, shape.box.x0 + 290,
                                           shape.box.y0 + 290), shape.net)
    via1, metal1, cont, body = resistor_checks(block, Shapes(placed.drawing), placed.drawing.bounds(), limits, CURRENT)
    print(table([via1, metal1, cont, body], CURRENT))
    assert "head 2 (b, 2 of 4 bodies)" in via1.element and via1.figure == "1 cut"
    assert via1.current == pytest.approx(CURRENT / 2) and not via1.passes
    assert body.current == pytest.approx(CURRENT / 4) and body.passes


# bp_term

@pytest.fixture(scope="module")
def bp_term(rules):
    kit = kit_root()
    print("laying out bp_term")
    cell = layout("bp_term", kit, rules, load_frame(kit, rules), load_layers(kit))
    return cell, parse_stick(ROOT / "cells" / "bp_term" / "bp_term.stick")


def test_bp_term_path_is_within_its_limits(bp_term, rules, limits):
    cell, stick = bp_term
    checks = report(cell, stick, rules, limits, CURRENT)
    print(table(checks, CURRENT))
    assert all(check.passes for check in checks)
    found = {check.element: check for check in checks}

    # the worst head is a middle one, and the gate columns take the narrow-line limit
    head = next(check for name, check in found.items() if name.startswith("res_p") and "Metal1" in name)
    assert "2 of 4 bodies" in head.element and head.current == pytest.approx(CURRENT / 2)
    column = next(check for name, check in found.items() if name.startswith("gate_n") and "Metal1" in name)
    assert column.current == pytest.approx(CURRENT / 20) and column.limit == pytest.approx(0.36)
    column = next(check for name, check in found.items() if name.startswith("gate_p") and "Via1" in name)
    assert column.current <= CURRENT / 80 + 1e-9


@pytest.mark.parametrize("layer, net, words", [
    ("Metal3", "side_n", "net side_n has no Metal3 spine over its bands"),
    ("Via1", "padn", "net padn has 0 Metal2 bands in block res_n"),
])
def test_bp_term_without_a_piece_fails(bp_term, rules, limits, layer, net, words):
    cell, stick = bp_term
    bare = Drawing(cell.name, cell.width, cell.height,
                   [shape for shape in cell.shapes if not (shape.layer == layer and shape.net == net)])
    with pytest.raises(DensityError, match=words):
        report(bare, stick, rules, limits, CURRENT)
