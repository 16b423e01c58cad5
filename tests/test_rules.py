# Rule table reader tests

import json
import shutil
from pathlib import Path

import pytest

from bondpitch.kit.kit import KitError, kit_root
from bondpitch.kit.rules import TABLE, BadRule, MissingRule, Rules, load_rules

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def root():
    return kit_root()


@pytest.fixture(scope="module")
def rules(root):
    return load_rules(root)


def case_kit(tmp_path: Path, case: str) -> Path:
    table = tmp_path / TABLE
    table.parent.mkdir(parents=True)
    shutil.copy(CASES / case, table)
    return tmp_path


def case_rules(name: str) -> Rules:
    return Rules(json.loads((CASES / name).read_text())["drc_rules"], source=name)


def test_kit_rules_read_as_given(root, rules):
    print("reading the kit's rule table")
    table = json.loads((root / TABLE).read_text())["drc_rules"]
    assert rules.grid == table["grid"]
    assert rules["Cnt.f"] == rules["Cnt_f"] == table["Cnt_f"]
    assert rules["TM2.b"] == table["TM2_b"]
    assert rules.nm("Cnt.f") == round(table["Cnt_f"] * 1000)


def test_unknown_kit_is_named(monkeypatch):
    with pytest.raises(KitError, match="nokit"):
        kit_root("nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_root()


def test_missing_rule_is_named(rules):
    with pytest.raises(MissingRule, match="Cnt_z") as caught:
        rules["Cnt.z"]
    assert isinstance(caught.value, KeyError)
    assert isinstance(caught.value, KitError)
    with pytest.raises(MissingRule, match="Cnt_z"):
        rules.nm("Cnt_z")


def test_kit_text_value_is_refused(rules):
    # the kit table holds a text entry (LBE_h), which must never read as a number
    with pytest.raises(BadRule, match="LBE_h"):
        rules["LBE.h"]


def test_rounding_up_to_grid():
    rules = case_rules("rules_rounding.json")
    assert rules.grid_nm == 5
    assert rules.nm("On_grid") == 115
    assert rules.nm("Just_past") == 120
    assert rules.nm("Just_below") == 115


def test_snapping():
    rules = case_rules("rules_rounding.json")
    assert rules.snap_up(111) == 115
    assert rules.snap_up(115) == 115
    assert rules.snap_up(-3) == 0
    assert rules.snap(112) == 110
    assert rules.snap(113) == 115
    assert rules.on_grid(115) and not rules.on_grid(116)


def test_largest_in_both_orders():
    rules = case_rules("rules_rounding.json")
    assert rules.largest("Wide_a", "Wide_b") == 600
    assert rules.largest("Wide_b", "Wide_a") == 600


@pytest.mark.parametrize("case, message", [
    ("rules_not_json.json", "not JSON"),
    ("rules_no_section.json", "no drc_rules"),
    ("rules_no_grid.json", "grid"),
])
def test_garbled_table_fails(tmp_path, case, message):
    print(f"reading {case}")
    with pytest.raises(KitError, match=message):
        load_rules(case_kit(tmp_path, case))


def test_text_value_in_table_fails(tmp_path):
    rules = load_rules(case_kit(tmp_path, "rules_non_number.json"))
    assert rules.nm("Cnt.b") == 180
    with pytest.raises(BadRule, match="Cnt_f"):
        rules.nm("Cnt.f")


def test_missing_table_is_named(tmp_path):
    with pytest.raises(KitError, match="sg13g2_tech_default.json"):
        load_rules(tmp_path)
