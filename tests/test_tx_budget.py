# Driver common-mode budget tests

import math
from pathlib import Path

import pytest

from bondpitch.bench import budget, tx_budget
from bondpitch.bench import run as bench
from bondpitch.bench.budget import BudgetError, Spread

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "tx_budget_case.spice"
DECK = CASES / "tx_budget_case.sp"
PLAN = CASES / "tx_budget_case.toml"
NODES = CASES / "tx_budget_nodes.txt"


def case_plan(path: Path = PLAN) -> budget.Plan:
    return budget.read_plan(path, tx_budget.HANDS)


def case_design() -> budget.Design:
    return budget.read_design(NETLIST, case_plan(), DECK, tx_budget.CELL)


def lines_named(text: str, name: str) -> list[str]:
    return [line for line in text.splitlines() if line.split()[:1] == [name]]


def block(text: str, name: str) -> list[str]:
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start + 1:end]


# Group file

def test_case_groups_read_with_hands():
    plan = case_plan()
    kinds = {group.name: (group.hand, group.still) for group in plan.groups}
    print(kinds)
    assert kinds["unit gate"] == ("copy", False) and kinds["reference resistor"] == ("resistor", False)
    assert kinds["shifters"] == ("", True) and plan.tail == "unit gate"


def built_design(tx_schematic: Path, root: Path) -> budget.Design:
    from conftest import build_schematic
    bias = build_schematic("bp_bias", tx_schematic.parent / "bias")
    plan = budget.read_plan(tx_budget.GROUPS, tx_budget.HANDS)
    return tx_budget.joined_design(plan, root, tx_schematic, bias)


def test_project_groups_cover_the_built_driver(tx_schematic, tmp_path):
    design = built_design(tx_schematic, tmp_path)
    counts = {}
    for group in design.owner.values():
        counts[group] = counts.get(group, 0) + 1
    print(counts)
    assert counts["bias cell"] == 1 and counts["unit gate"] == 1 and counts["error amplifier pair"] == 2
    assert counts["reference resistor"] == 6 and counts["sense resistors"] == 6


@pytest.mark.parametrize("case, words", [
    ("tx_budget_hand_unknown.toml", "hand = 'pelgrom', not one of copy, resistor"),
    ("tx_budget_still_garbled.toml", "still = 'yes', not true or false"),
    ("tx_budget_tail_unknown.toml", "tail = 'gate' is no group"),
])
def test_broken_tx_group_files_fail(case, words):
    with pytest.raises(BudgetError, match=words):
        case_plan(CASES / case)


def test_hand_keys_are_refused_without_hand_kinds():
    with pytest.raises(BudgetError, match="wants exactly the keys name and instances"):
        budget.read_plan(PLAN)


def test_tail_group_without_copy_hand_fails(tmp_path):
    # the tool refuses it before any run
    code = tx_budget.main(["--groups", str(CASES / "tx_budget_tail_no_copy.toml"), "--root", str(tmp_path),
                           "--table", str(tmp_path / "budget.md")])
    assert code == 1 and not (tmp_path / "budget.md").exists()


# Private copies of the fixture

def test_fixture_copy_off_leaves_the_shared_helper_on():
    design = case_design()
    on = design.members("unit gate")
    deck = budget.deck_variant(design.deck_text, on, tx_budget.CELL, {"fixture", "shifter", tx_budget.CELL})
    netlist, deck = budget.private_copies(design.netlist_text, deck, on, tx_budget.CELL)
    netlist = budget.netlist_variant(netlist, on, tx_budget.CELL)
    print(deck)
    print(netlist)
    assert lines_named(deck, "xbias") == ["xbias iovdd iovss bias fixture_xbias"]
    assert all(line.endswith(" mm_ok=0") for line in block(netlist, "fixture_xbias") if "sg13" in line)
    assert lines_named("\n".join(block(netlist, "fixture_xbias")), "xshift") == ["xshift bias iovss shifter_xbias"]
    assert block(netlist, "shifter_xbias")[0].endswith(" mm_ok=0")
    # the driver places the original shifter twice, switched off once
    assert block(netlist, "shifter") == ["xpull a b b b sg13_hv_nmos w=1u l=1u ng=1 m=1 mm_ok=0"]
    assert "mm_ok" not in lines_named(netlist, "xunit_gate")[0]


def test_fixture_copy_on_keeps_its_devices_on():
    design = case_design()
    on = design.members("bias cell")
    netlist, deck = budget.private_copies(design.netlist_text, design.deck_text, on, tx_budget.CELL)
    netlist = budget.netlist_variant(netlist, on, tx_budget.CELL)
    assert all("mm_ok" not in line for line in block(netlist, "fixture_xbias") + block(netlist, "shifter_xbias"))
    assert lines_named(netlist, "xunit_gate")[0].endswith(" mm_ok=0")
    assert block(netlist, "shifter")[0].endswith(" mm_ok=0")


# Node sets

def test_nodes_read_without_internal_nodes():
    nodes = tx_budget.read_nodes(NODES)
    assert nodes == {"bias": 1.048928, "padn": 1.070523, "padp": 1.412208, "xdut.cm": 1.241}


@pytest.mark.parametrize("case, words", [
    ("tx_budget_nodes_garbled.txt", "garbled node line: xdut.cm = 1.241 V"),
    ("tx_budget_nodes_no_pad.txt", "no voltage of padn"),
    ("nokit_nodes.txt", "wrote no"),
])
def test_broken_node_files_fail(case, words):
    with pytest.raises(BudgetError, match=words):
        tx_budget.read_nodes(CASES / case)


def test_seeded_deck_replaces_the_transient():
    text = tx_budget.seeded_deck(DECK.read_text(), {"padp": 1.4, "xdut.cm": 1.25})
    lines = text.splitlines()
    print(text)
    assert not any(line.startswith("optran") for line in lines)
    control = lines.index(".control")
    assert lines[control - 2:control] == [".nodeset v(padp)=1.4", ".nodeset v(xdut.cm)=1.25"]


@pytest.mark.parametrize("deck", [
    "title\n.control\nop\n.endc\n",
    "title\n.control\noptran 0 0 0 2n 10u 2u\noptran 0 0 0 2n 10u 2u\nop\n.endc\n",
    "title\noptran 0 0 0 2n 10u 2u\n.control\nop\n.endc\n",
])
def test_deck_without_one_transient_in_control_fails(deck):
    with pytest.raises(BudgetError, match="one .control and one optran"):
        tx_budget.seeded_deck(deck, {"padp": 1.4})


# Hand figures

def test_rppd_segment_sigma_from_the_kit():
    # r3_cmc at 1.006 x 13.15 um: 1.5 % sheet, 0.01 um width over sqrt(13.15), 0.01 um length over sqrt(1.006)
    segment = budget.Instance("xr", "rppd", {"w": "1u", "l": "13.15u", "m": "1"})
    sheet = 0.015 / math.sqrt(1.006 * 13.15)
    narrow = 0.01 / math.sqrt(13.15) / 1.006
    short = 0.01 / math.sqrt(1.006) / 13.15
    expected = math.sqrt(sheet ** 2 + narrow ** 2 + short ** 2)
    found = tx_budget.rppd_sigma(segment, bench.kit_root())
    print(f"rppd segment {found:.5f}, expected {expected:.5f}")
    assert found == pytest.approx(expected, rel=1e-9) and 0.004 < found < 0.006
    with pytest.raises(BudgetError, match="is sg13_hv_nmos, not rppd"):
        tx_budget.rppd_sigma(budget.Instance("xn", "sg13_hv_nmos", {"w": "1u", "l": "1u"}), bench.kit_root())


def test_series_sigma_in_both_orders():
    assert tx_budget.series_sigma([(1.0, 0.01)] * 4) == pytest.approx(0.005)
    # a long and a short resistor: (3 x 1 %, 1 x 2 %) over 4 ohm
    expected = math.sqrt(0.03 ** 2 + 0.02 ** 2) / 4
    assert tx_budget.series_sigma([(3.0, 0.01), (1.0, 0.02)]) == pytest.approx(expected)
    assert tx_budget.series_sigma([(1.0, 0.02), (3.0, 0.01)]) == pytest.approx(expected)
    with pytest.raises(BudgetError, match="no resistor"):
        tx_budget.series_sigma([])


def test_copy_sigma_on_round_numbers():
    # gm / I of 10 per V with 1 mV, and 0.3 % of mobility: sqrt(1 + 0.09) %
    assert tx_budget.copy_sigma([(10.0, 1e-3, 0.003)]) == pytest.approx(0.01 * math.sqrt(1.09))
    assert tx_budget.copy_sigma([(10.0, 1e-3, 0.0), (5.0, 2e-3, 0.0)]) == pytest.approx(0.01 * math.sqrt(2))
    with pytest.raises(BudgetError, match="no operating point"):
        tx_budget.copy_sigma([(0.0, 1e-3, 0.0)])


def test_copy_groups_take_the_source_devices_only():
    design = case_design()
    assert tx_budget.source_devices(design, ["xdiode_cascode", "xdiode_main"]) == ["xdiode_main"]
    with pytest.raises(BudgetError, match="has its source on"):
        tx_budget.source_devices(design, ["xdiode_cascode"])


def test_mobility_parameters_from_the_kit():
    kit = bench.kit_root()
    assert budget.factuo_mm(kit, "sg13_hv_nmos") == pytest.approx(0.005)
    assert budget.factuo_mm(kit, "sg13_hv_pmos") == pytest.approx(0.004)
    # 3 nm of drawn width and length, not scaled by area
    assert budget.size_mm(kit, "sg13_hv_nmos", "dl") == pytest.approx(3e-9)
    assert budget.size_mm(kit, "sg13_hv_pmos", "dw") == pytest.approx(3e-9)


# Checks

def spread(vos: float, vod: float, tail: float) -> Spread:
    return Spread({"vos_v": 1.25, "vod_mv": 340.0, "tail_ma": 3.4}, {"vos_v": vos, "vod_mv": vod, "tail_ma": tail},
                  False)


def test_comparisons_and_the_factor_edges():
    plan = case_plan()
    factor = tx_budget.FACTOR
    # a unit gate hand figure of 12.5 mV is 1 % of 1.25 V
    hand = {"unit gate": 12.5}
    inside = {"unit gate": spread(0.0125 * factor * 0.99, 3.4 / factor * 1.01, 0.034 * factor * 0.99)}
    found = tx_budget.comparisons(plan, hand, inside, 1.25)
    print(found)
    assert [label for _, label, *_ in found] == ["σ vos", "σ / mean tail", "σ / mean vod"]
    assert tx_budget.misses(found) == []
    outside = {"unit gate": spread(0.0125 * factor * 1.01, 3.4 / factor * 0.99, 0.034)}
    assert tx_budget.misses(tx_budget.comparisons(plan, hand, outside, 1.25)) == [
        "unit gate σ vos", "unit gate σ / mean vod"]


def sample(vos: float, vod: float = 340.0, tail: float = 3.4) -> dict:
    return {"vos_v": [vos], "vod_mv": [vod], "tail_ma": [tail]}


def test_seeded_against_transient_just_past_each_limit():
    limit = tx_budget.CHECK_VOS_V
    assert tx_budget.check_samples([sample(1.25 + limit * 0.99)], [sample(1.25)]) == []
    assert len(tx_budget.check_samples([sample(1.25)], [sample(1.25 + limit * 1.01)])) == 1
    limit = tx_budget.CHECK_VOD_MV
    assert tx_budget.check_samples([sample(1.25, 340 - limit * 0.99)], [sample(1.25)]) == []
    assert len(tx_budget.check_samples([sample(1.25, 340 + limit * 1.01)], [sample(1.25)])) == 1
    limit = tx_budget.CHECK_TAIL * 3.4
    assert tx_budget.check_samples([sample(1.25, tail=3.4 + limit * 0.99)], [sample(1.25)]) == []
    assert len(tx_budget.check_samples([sample(1.25, tail=3.4 - limit * 1.01)], [sample(1.25)])) == 1
    with pytest.raises(BudgetError, match="not exactly once"):
        tx_budget.check_samples([{"vos_v": [1.25]}], [sample(1.25)])


def test_tail_band_both_sides():
    band = tx_budget.TAIL_BAND
    results = [sample(1.25, tail=3.4 * (1 + band * 0.99)), sample(1.25, tail=3.4 * (1 - band * 1.01)),
               sample(1.25, tail=3.4 * (1 + band * 1.01)), sample(1.25, tail=3.4 * (1 - band * 0.99))]
    assert tx_budget.outside_band(results, 3.4) == [2, 3]


def test_still_groups_and_silent_groups():
    tx_budget.judge("compensation", True, True, True)
    tx_budget.judge("pair", False, True, False)
    tx_budget.judge("pnp", True, False, False)
    with pytest.raises(BudgetError, match="marked still, but its samples differ"):
        tx_budget.judge("compensation", False, True, True)
    with pytest.raises(BudgetError, match="mismatch did not act"):
        tx_budget.judge("pair", True, True, False)


def test_largest_group_in_both_orders():
    assert budget.largest({"unit gate": 9.0, "bias cell": 14.0}) == "bias cell"
    assert budget.largest({"bias cell": 14.0, "unit gate": 9.0}) == "bias cell"


# Samples against the hand figures

def test_copy_resistor_and_amplifier_against_hand(tx_schematic, tmp_path):
    # 30 samples of each set, as the budget runs them, for one group of each hand kind
    design = built_design(tx_schematic, tmp_path)
    plan = budget.read_plan(tx_budget.GROUPS, tx_budget.HANDS)
    point, nodes = tx_budget.nominal_run(design, plan, tmp_path)
    names = ["reference copy", "reference resistor"]
    jobs = []
    for name in names:
        jobs += tx_budget.sample_set(design, name, design.members(name), nodes, tmp_path, tx_budget.SAMPLES)
    jobs += tx_budget.sample_set(design, budget.PAIR_AND_LOADS, design.members(plan.pair, plan.loads), nodes,
                                 tmp_path, tx_budget.SAMPLES)
    names.append(budget.PAIR_AND_LOADS)
    print(f"running {len(jobs)} seeded samples of tx_cm")
    results = bench.run_many(jobs)
    hand = tx_budget.hands(design, plan, bench.kit_root(), point, point["vos_v"][0])
    count = tx_budget.SAMPLES
    for number, name in enumerate(names):
        simulated = budget.spreads(results[number * count:(number + 1) * count], tx_budget.FIGURES).sigma["vos_v"] * 1e3
        print(f"{name}: samples {simulated:.2f} mV, hand {hand[name]:.2f} mV, ratio {simulated / hand[name]:.2f}")
        assert budget.within_factor(simulated, hand[name], tx_budget.FACTOR)
