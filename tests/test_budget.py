# Bias mismatch budget tests

import math
from pathlib import Path

import pytest

from bondpitch.bench import budget
from bondpitch.bench import run as bench

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "budget_case.spice"
DECK = CASES / "budget_case.sp"
PLAN = CASES / "budget_case.toml"


def case_design(netlist: Path = NETLIST, plan: Path = PLAN) -> budget.Design:
    return budget.read_design(netlist, budget.read_plan(plan), DECK)


def device_line(text: str, name: str) -> str:
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    return lines[0]


# Group file

def test_case_groups_cover_every_instance():
    design = case_design()
    print(design.owner)
    assert design.owner == {"xamp_a": "pair", "xamp_b": "pair", "xload_a": "loads", "xr_side_a_0": "rest",
                            "xq_a": "rest", "xhelp": "rest", "xunit": "rest"}


def test_project_groups_read():
    plan = budget.read_plan()
    names = [group.name for group in plan.groups]
    print(names)
    assert len(names) == 8 and plan.pair == "amplifier pair" and plan.loads == "amplifier loads"


@pytest.mark.parametrize("case, words", [
    ("budget_unmatched.toml", "xhelp is in no group"),
    ("budget_twice.toml", "xamp_b is in two groups or more: pair, loads"),
    ("budget_idle.toml", "match no instance: xload_b \\(loads\\)"),
])
def test_group_faults_fail(case, words):
    with pytest.raises(budget.BudgetError, match=words):
        case_design(plan=CASES / case)


@pytest.mark.parametrize("case, words", [
    ("budget_garbled.toml", "not readable TOML"),
    ("budget_no_pelgrom.toml", "wants a \\[pelgrom\\] table"),
    ("budget_pelgrom_unknown.toml", "loads = 'load' is no group"),
    ("nokit.toml", "nokit.toml is missing"),
])
def test_broken_group_files_fail(case, words):
    with pytest.raises(budget.BudgetError, match=words):
        budget.read_plan(CASES / case)


# Netlist rewrite

def test_variant_switches_off_every_other_instance():
    design = case_design()
    text = budget.netlist_variant(design.netlist_text, design.members("pair"))
    print(text)
    assert "mm_ok" not in device_line(text, "xamp_a") and "mm_ok" not in device_line(text, "xamp_b")
    for name in ("xload_a", "xr_side_a_0", "xq_a", "xinner"):
        assert device_line(text, name).endswith(" mm_ok=0")
    # the project subcircuit's own instance line takes no parameter
    assert device_line(text, "xhelp") == "xhelp amp iovss helper"
    # the continued line is joined before it is read
    assert device_line(text, "xamp_b").endswith("w=2u l=4u ng=2 m=1")


def test_variant_leaves_the_group_on_and_a_placed_subcircuit_on():
    design = case_design()
    text = budget.netlist_variant(design.netlist_text, design.members("rest"))
    for name in ("xr_side_a_0", "xq_a", "xinner"):
        assert "mm_ok" not in device_line(text, name)
    for name in ("xamp_a", "xamp_b", "xload_a"):
        assert device_line(text, name).endswith(" mm_ok=0")


def test_deck_variant_switches_the_consumer_unit():
    design = case_design()
    off = budget.deck_variant(design.deck_text, design.members("pair"))
    on = budget.deck_variant(design.deck_text, design.members("rest"))
    assert device_line(off, "xunit").endswith(" mm_ok=0")
    assert "mm_ok" not in device_line(on, "xunit")
    assert "mm_ok" not in device_line(off, "xdut")


def test_subcircuit_placed_on_and_off_fails():
    text = (CASES / "budget_shared_helper.spice").read_text()
    with pytest.raises(budget.BudgetError, match="helper are placed with mismatch both on and off"):
        budget.netlist_variant(text, {"xhelp"})
    budget.netlist_variant(text, {"xhelp", "xhelp_b"})


def test_garbled_instance_line_fails():
    with pytest.raises(budget.BudgetError, match="garbled instance line: xload_a"):
        case_design(netlist=CASES / "budget_garbled_line.spice")


def test_line_that_already_sets_mm_ok_fails():
    design = case_design(netlist=CASES / "budget_mm_ok.spice")
    with pytest.raises(budget.BudgetError, match="already sets mm_ok"):
        budget.netlist_variant(design.netlist_text, design.members("pair"))


def test_missing_netlist_and_cell_fail():
    with pytest.raises(budget.BudgetError, match="nokit.spice is missing"):
        case_design(netlist=CASES / "nokit.spice")
    with pytest.raises(budget.BudgetError, match="no subcircuit bp_bias"):
        budget.cell_instances((CASES / "tiny_cell.spice").read_text())


def test_schematic_groups_cover_the_built_cell(bias_schematic):
    design = budget.read_design(bias_schematic, budget.read_plan())
    counts = {}
    for group in design.owner.values():
        counts[group] = counts.get(group, 0) + 1
    print(counts)
    assert counts["amplifier pair"] == 2 and counts["amplifier loads"] == 2 and counts["consumer unit"] == 1
    text = budget.netlist_variant(design.netlist_text, design.members("amplifier pair"))
    # every kit device line but the pair's, inside the level shifter and the detector too
    devices = [line for line in text.splitlines() if line.startswith("x") and not line.split()[-1].startswith("bp_")]
    assert all(line.endswith("mm_ok=0") == (line.split()[0] not in ("xamp_a", "xamp_b")) for line in devices)


# Picks and sums

def test_largest_in_both_orders():
    assert budget.largest({"pair": 0.9, "loads": 4.2}) == "loads"
    assert budget.largest({"loads": 4.2, "pair": 0.9}) == "loads"
    with pytest.raises(budget.BudgetError):
        budget.largest({})


def test_root_sum_square_and_spread():
    assert budget.root_sum_square([3.0, 4.0]) == 5.0
    each = budget.spreads([{name: [value] for name in budget.FIGURES} for value in (1.0, 2.0, 3.0)])
    assert each.sigma["iref_ua"] == pytest.approx(1.0) and not each.alike
    with pytest.raises(budget.BudgetError, match="printed vbg_v 0 times"):
        budget.spreads([{"iref_ua": [1.0], "offset_mv": [1.0]}] * 2)


# Pelgrom figure

def test_pelgrom_on_round_numbers():
    # 1 mV pair, 2 mV loads at half the pair's gm: sqrt(2 + 2 * 4 / 4) = 2 mV
    assert budget.pelgrom_offset_mv([(1e-3, 2e-5)] * 2, [(2e-3, 1e-5)] * 2) == pytest.approx(2.0)
    # a load gm twice the pair's makes the loads count four times
    assert budget.pelgrom_offset_mv([(1e-3, 1e-5)] * 2, [(2e-3, 2e-5)] * 2) == pytest.approx(math.sqrt(2 + 32))
    with pytest.raises(budget.BudgetError, match="two pair devices"):
        budget.pelgrom_offset_mv([(1e-3, 1e-5)], [(2e-3, 1e-5)] * 2)
    with pytest.raises(budget.BudgetError, match="no operating point"):
        budget.pelgrom_offset_mv([(1e-3, 0.0)] * 2, [(2e-3, 1e-5)] * 2)


def test_factor_band_edges_both_ways():
    factor = budget.PELGROM_FACTOR
    assert budget.within_factor(10 * factor * 0.99, 10)
    assert budget.within_factor(10 / factor * 1.01, 10)
    assert not budget.within_factor(10 * factor * 1.01, 10)
    assert not budget.within_factor(10 / factor * 0.99, 10)
    assert not budget.within_factor(-10, 10)


def test_sigma_vt_from_the_kit():
    kit = bench.kit_root()
    nmos = budget.Instance("xn", "sg13_hv_nmos", {"w": "1u", "l": "1u", "m": "1"})
    pmos = budget.Instance("xp", "sg13_hv_pmos", {"w": "2u", "l": "4u", "m": "1"})
    # the kit's card: 7 mV and 4.5 mV at 1 um2
    assert budget.sigma_vt(nmos, kit) == pytest.approx(0.007)
    assert budget.sigma_vt(pmos, kit) == pytest.approx(0.0045 / math.sqrt(8))
    with pytest.raises(budget.BudgetError, match="no mismatch parameter for rppd"):
        budget.sigma_vt(budget.Instance("xr", "rppd", {"w": "1u", "l": "1u"}), kit)


def test_missing_kit_mismatch_file_fails(tmp_path):
    (tmp_path / "libs.tech/ngspice/models").mkdir(parents=True)
    with pytest.raises(budget.BudgetError, match="sg13g2_moshv_mismatch.lib"):
        budget.delvto_mm(tmp_path, "sg13_hv_nmos")
    with pytest.raises(budget.BudgetError, match="no mismatch model files"):
        budget.mismatch_models(tmp_path)


def test_pnp_has_no_mismatch_in_the_kit():
    models = budget.mismatch_models(bench.kit_root())
    print(sorted(models))
    assert {"sg13_hv_nmos", "sg13_hv_pmos", "rppd"} <= models
    assert "pnpmpa" not in models


def test_pair_and_loads_offset_against_pelgrom(bias_schematic, tmp_path):
    # 30 samples with mismatch on the pair and loads only, as the budget runs them
    plan = budget.read_plan()
    design = budget.read_design(bias_schematic, plan)
    hand = budget.hand_offset(design, plan, bench.kit_root(), tmp_path)
    jobs = budget.sample_set(design, budget.PAIR_AND_LOADS, design.members(plan.pair, plan.loads), tmp_path,
                             budget.SAMPLES)
    print(f"running {len(jobs)} samples of bias_dc with the pair and loads on")
    simulated = budget.spreads(bench.run_many(jobs)).sigma["offset_mv"]
    print(f"Pelgrom {hand:.2f} mV, samples {simulated:.2f} mV, ratio {simulated / hand:.2f}")
    assert budget.within_factor(simulated, hand)
