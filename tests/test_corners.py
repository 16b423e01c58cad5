# Corner runner tests

import dataclasses
import os
from pathlib import Path

import pytest
from conftest import place, signoff_values

from bondpitch.bench import corners
from bondpitch.bench import run as bench
from bondpitch.views import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELL = CASES / "tiny_cell.spice"
EXTRACTED = ROOT / "build" / "extracted" / "bp_term.spice"
BIAS_EXTRACTED = ROOT / "build" / "extracted" / "bp_bias.spice"
IN_CI = os.environ.get("CI") == "true"

# Both runs use the same netlist, models and deck, so only solver tolerance separates them.
AGREEMENT = 0.005


def tiny_benches() -> dict:
    return {"tiny_ok": CASES / "tiny_ok.sp"}


def locked() -> dict:
    return bench.read_corners(CASES / "limits_corners.toml")


# Rows and their sweeps

def test_at_table_splits_off_temperature():
    at, swept = corners.at_table({"vcm": [0.05, 1.2], "temp": [25, 125]}, "row")
    assert at == (("vcm", (0.05, 1.2)),) and swept
    assert corners.at_table({"vddio": 3.6}, "row") == ((("vddio", (3.6,)),), False)


@pytest.mark.parametrize("at", [{"cload": ["1p", "4p"]}, {"vcm": True}, "vcm=1.2", {"vcm": float("nan")}])
def test_at_table_refuses_what_the_runner_cannot_set(at):
    with pytest.raises(corners.CornersError):
        corners.at_table(at, "row")


def test_row_combinations_cover_every_pair():
    row = corners.Row("x", "tiny_ok", "supply_ua", "uA", (("a", (1.0, 2.0)), ("b", (3.0, 4.0))))
    assert len(row.combinations()) == 4 and {"a": 2.0, "b": 3.0} in row.combinations()
    assert corners.Row("y", "tiny_ok", "supply_ua", "uA").combinations() == [{}]


def test_spec_rows_take_rows_of_the_benches():
    specs = [
        {"name": "tiny_supply", "figure": "tiny_ok.supply_ua", "unit": "uA", "at": {"temp": [25, 125]}},
        {"name": "tiny_other", "figure": "tiny_ok.other_ua", "unit": "uA", "at": {"vcm": [1.2]}},
        {"name": "tiny_mc", "figure": "tiny_ok.supply_ua", "samples": 30},
        {"name": "elsewhere", "figure": "nokit_dc.r_ohm"},
    ]
    rows = corners.spec_rows(specs, tiny_benches())
    assert [(row.name, row.swept) for row in rows] == [("tiny_supply", True), ("tiny_other", False)]
    assert rows[1].at == (("vcm", (1.2,)),)


def test_spec_row_without_figure_fails():
    with pytest.raises(corners.CornersError, match="no figure"):
        corners.spec_rows([{"name": "bare"}], tiny_benches())


def test_read_specs_joins_config_and_locked_file():
    specs = corners.read_specs({"include": "signoff/bondpitch.limits.toml", "spec": [{"name": "own_row"}]})
    names = [spec["name"] for spec in specs]
    assert "own_row" in names and "term_r" in names


def test_read_specs_fails_on_duplicate_or_missing_include():
    with pytest.raises(corners.CornersError, match="two \\[\\[spec\\]\\] rows named term_r"):
        corners.read_specs({"include": "signoff/bondpitch.limits.toml", "spec": [{"name": "term_r"}]})
    with pytest.raises(corners.CornersError, match="nokit.limits.toml is missing"):
        corners.read_specs({"include": "tests/cases/nokit.limits.toml"})
    with pytest.raises(corners.CornersError, match="not readable TOML"):
        corners.read_specs({"include": "tests/cases/limits_garbled.toml"})


def test_read_specs_follows_an_include_of_an_include(tmp_path):
    outer = {"include": "signoff/bondpitch.toml", "spec": [{"name": "own_row"}]}
    names = {spec["name"] for spec in corners.read_specs(outer)}
    print(f"{len(names)} rows through two levels of include")
    assert {"own_row", "term_r", "tx_vod"} <= names


def test_read_specs_fails_on_an_include_cycle(tmp_path, monkeypatch):
    (tmp_path / "a.toml").write_text('include = "b.toml"\n[[spec]]\nname = "a_row"\n')
    (tmp_path / "b.toml").write_text('include = "a.toml"\n')
    monkeypatch.setattr(corners, "ROOT", tmp_path)
    with pytest.raises(corners.CornersError, match="twice or in a cycle"):
        corners.read_specs({"include": "a.toml"})


def test_only_the_named_benches_run():
    benches = {"tx_dc": Path("a.sp"), "tx_standby": Path("b.sp"), "tx_pwrseq": Path("c.sp")}
    assert corners.only_benches(benches, [], "tiny") == benches
    assert list(corners.only_benches(benches, ["tx_standby", "tx_dc"], "tiny")) == ["tx_dc", "tx_standby"]
    with pytest.raises(corners.CornersError, match="tiny has no bench nokit_bench"):
        corners.only_benches(benches, ["tx_dc", "nokit_bench"], "tiny")


def test_cell_benches_fail_on_unknown_cell_or_missing_deck():
    config = {"bench": [{"name": "tiny_ok", "deck": "tests/cases/tiny_ok.sp", "cell": "tiny"}]}
    assert corners.cell_benches(config, "tiny") == tiny_benches()
    with pytest.raises(corners.CornersError, match="no \\[\\[bench\\]\\] with cell = nokit_cell"):
        corners.cell_benches(config, "nokit_cell")
    config["bench"].append({"name": "gone", "deck": "tests/cases/nokit.sp", "cell": "tiny"})
    with pytest.raises(corners.CornersError, match="has no deck"):
        corners.cell_benches(config, "tiny")


# Runs through ngspice

def test_measure_shares_runs_and_names_corners(tmp_path):
    rows = [
        corners.Row("tiny_supply", "tiny_ok", "supply_ua", "uA", (), True),
        corners.Row("tiny_other", "tiny_ok", "other_ua", "uA", (), False),
    ]
    typical, slow = locked()["tt"], locked()["ss"]
    print("running tiny_ok for a plain row at tt and a swept row at tt and ss")
    records = corners.measure(rows, tiny_benches(), CELL, [typical], [typical, slow], tmp_path, workers=2)
    found = [(record["row"], record["where"], float(record["value"])) for record in records]
    assert found == [
        ("tiny_supply", "tt temp=30", pytest.approx(1250.0)),
        ("tiny_supply", "ss temp=110", pytest.approx(1050.0)),
        ("tiny_other", "tt temp=30", pytest.approx(3400.0)),
        ("tiny_other", "tt temp=30", pytest.approx(3400.0)),
    ]
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "ss_110C_vdd=1.05_vddio=2.9", "tt_30C_vdd=1.25_vddio=3.4"
    ]


def test_measure_fails_on_missing_netlist(tmp_path):
    row = corners.Row("tiny_supply", "tiny_ok", "supply_ua", "uA")
    with pytest.raises(corners.CornersError, match="nokit.spice is missing"):
        corners.measure([row], tiny_benches(), tmp_path / "nokit.spice", [locked()["tt"]], [], tmp_path)


def test_measure_names_the_schematic_netlist(tmp_path):
    row = corners.Row("tiny_other", "tiny_ok", "other_ua", "uA")
    print("running tiny_ok at tt as a cell without layout")
    records = corners.measure([row], tiny_benches(), CELL, [locked()["tt"]], [], tmp_path, kind="schematic")
    assert records and {record["netlist"] for record in records} == {"schematic"}


def test_missing_schematic_names_make_library(tmp_path):
    row = corners.Row("tiny_supply", "tiny_ok", "supply_ua", "uA")
    with pytest.raises(corners.CornersError, match=r"schematic netlist .*nokit.spice is missing \(make library"):
        corners.measure([row], tiny_benches(), tmp_path / "nokit.spice", [locked()["tt"]], [], tmp_path,
                        kind="schematic")


def test_main_without_cells_fails(tmp_path):
    print("running make corners with no cell named")
    assert corners.main(["--out", str(tmp_path)]) == 1


def test_measure_fails_on_missing_figure(tmp_path):
    row = corners.Row("tiny_gone", "tiny_ok", "gone_ua", "uA")
    with pytest.raises(bench.BenchError, match="gone_ua is missing"):
        corners.measure([row], tiny_benches(), CELL, [locked()["tt"]], [], tmp_path)


def test_values_round_trip_through_the_datasheet_reader(tmp_path):
    path = tmp_path / "values.csv"
    record = {"row": "term_r", "where": "ff temp=-40 vcm=1.2", "value": "91.2", "unit": "ohm", "netlist": "layout"}
    corners.write_values([record], "make corners case", path)
    assert path.read_text().splitlines()[0] == "row,where,value,unit,netlist,run"
    values = datasheet.read_values(path, corners.COLUMNS)
    assert values == [datasheet.Value("term_r", "ff temp=-40 vcm=1.2", 91.2, "ohm", "make corners case")]


def test_failed_run_leaves_no_values(tmp_path):
    stale = tmp_path / "values.csv"
    stale.write_text("row,where,value,unit,netlist,run\n")
    print("running make corners for a cell with no benches")
    assert corners.main(["nokit_cell", "--out", str(tmp_path)]) == 1
    assert not stale.exists()


# Second simulation of a signed-off figure
# One point of each runner path that signoff also simulates: a row at the corner's own temperature
# (term_r) and a row swept over temperature (bias_iref, at make corners' tt 125 C).

def test_place_reads_either_order():
    assert place("tt temp=125 vddio=3.3") == place("tt vddio=3.30 temp=125") == ("tt", (("temp", 125.0), ("vddio", 3.3)))
    assert place("tt vcm=1.2") != place("ss vcm=1.2")


def test_missing_signoff_values_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "SIGNOFF_VALUES", tmp_path / "values.csv")
    with pytest.raises(pytest.fail.Exception, match="values.csv is missing; run signoff run"):
        signoff_values("term_r", "tt vcm=1.2")


def test_signoff_values_of_one_point(tmp_path, monkeypatch):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nterm_r,tt vcm=1.2,96.7,ohm,layout\nterm_r,ss vcm=1.2,110.2,ohm,layout\n"
                    "bias_start,tt temp=125,49.8,uA,layout\nbias_start,tt temp=125,49.9,uA,layout\n")
    monkeypatch.setattr(datasheet, "SIGNOFF_VALUES", path)
    assert signoff_values("term_r", "tt vcm=1.20") == [96.7]
    assert signoff_values("bias_start", "tt temp=125") == [49.8, 49.9]
    assert signoff_values("bias_start", "tt temp=-40") == []


def signed(row: str, where: str) -> float:
    values = signoff_values(row, where)
    assert len(values) == 1, f"signoff's values hold {len(values)} {row} values at {where}"
    return values[0]


def runner_row(cell: str, name: str, at: tuple):
    config = corners.read_toml(corners.CONFIG)
    benches = corners.cell_benches(config, cell)
    rows = [row for row in corners.spec_rows(corners.read_specs(config), benches) if row.name == name]
    assert len(rows) == 1
    return benches, dataclasses.replace(rows[0], at=at)


def extracted(cell: str) -> Path:
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing; run make extract before the tests")
    return netlist


@pytest.mark.skipif(not EXTRACTED.exists() and not IN_CI, reason="build/extracted/bp_term.spice is not built")
def test_term_r_agrees_with_signoff(tmp_path):
    netlist = extracted("bp_term")
    expected = signed("term_r", "tt vcm=1.2")

    # run the same point through the corner runner
    benches, row = runner_row("bp_term", "term_r", (("vcm", (1.2,)),))
    typical = bench.corner_of("tt")
    assert typical.temp == 25 and not row.swept
    print("running term_dc at tt, 25 C, vcm 1.2 V on the extracted bp_term")
    records = corners.measure([row], benches, netlist, [typical], [typical], tmp_path)
    assert [record["where"] for record in records] == ["tt temp=25 vcm=1.2"]

    simulated = float(records[0]["value"])
    print(f"corner runner {simulated:.4f} ohm, signoff {expected:.4f} ohm")
    assert abs(simulated / expected - 1) <= AGREEMENT


@pytest.mark.skipif(not BIAS_EXTRACTED.exists() and not IN_CI, reason="build/extracted/bp_bias.spice is not built")
def test_swept_bias_iref_agrees_with_signoff(tmp_path):
    netlist = extracted("bp_bias")
    expected = signed("bias_iref", "tt temp=125 vddio=3.3")

    # take tt at 125 C from the runner's own list of swept corners
    benches, row = runner_row("bp_bias", "bias_iref", (("vddio", (3.3,)),))
    hot = [corner for corner in bench.extra_corners(True) if corner.name == "tt" and corner.temp == 125]
    assert len(hot) == 1 and row.swept
    print("running bias_dc at tt, 125 C, vddio 3.3 V on the extracted bp_bias")
    records = corners.measure([row], benches, netlist, [], hot, tmp_path)
    assert [record["where"] for record in records] == ["tt temp=125 vddio=3.3"]

    simulated = float(records[0]["value"])
    print(f"corner runner {simulated:.4f} uA, signoff {expected:.4f} uA")
    assert abs(simulated / expected - 1) <= AGREEMENT


# Cells with bp_bias in the fixture

def test_a_setting_equal_to_the_corner_shares_its_run():
    typical = locked()["tt"]
    print(f"tt of the case runs at vddio {typical.vddio:g} and vdd {typical.vdd:g}")
    assert corners.own_settings(typical, {"vddio": typical.vddio}) == {}
    assert corners.own_settings(typical, {"vddio": 3.6, "vdd": typical.vdd}) == {"vddio": 3.6}
    assert corners.own_settings(typical, {"vcm": 1.2}) == {"vcm": 1.2}


def test_rows_at_and_beside_the_corner_setting_run_once(tmp_path):
    rows = [
        corners.Row("tiny_supply", "tiny_ok", "supply_ua", "uA"),
        corners.Row("tiny_other", "tiny_ok", "other_ua", "uA", (("vddio", (3.4, 3.0)),)),
    ]
    print("running tiny_ok for a row at tt's own vddio 3.4 V and a row at 3.4 and 3.0 V")
    records = corners.measure(rows, tiny_benches(), CELL, [locked()["tt"]], [], tmp_path)
    assert [record["where"] for record in records] == ["tt temp=30", "tt temp=30 vddio=3.4", "tt temp=30 vddio=3.4",
                                                       "tt temp=30 vddio=3", "tt temp=30 vddio=3"]
    runs = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.glob("*/tiny_ok*/**/run.log"))
    assert len(runs) == 2, runs


def test_fixture_joins_the_cell_and_the_bias_cell(tmp_path):
    build = tmp_path / "build"
    for cell, case in (("bp_lvds_tx", "cmloop_cell.spice"), ("bp_bias", "cmloop_bias.spice")):
        (build / cell).mkdir(parents=True)
        (build / cell / f"{cell}.spice").write_text((CASES / case).read_text())
    print("joining the stand-in netlists of the driver and the bias cell")
    path = corners.fixture_netlist("bp_lvds_tx", tmp_path / "runs", build)
    text = path.read_text()
    assert text.startswith("* bp_lvds_tx with bp_bias, joined by bondpitch.bench.corners")
    for name in ("bp_bias", "bp_lvds_tx", "bp_ls_up"):
        assert text.count(f".subckt {name} ") == 1, name


def test_fixture_without_a_netlist_fails(tmp_path):
    build = tmp_path / "build"
    (build / "bp_lvds_tx").mkdir(parents=True)
    (build / "bp_lvds_tx" / "bp_lvds_tx.spice").write_text((CASES / "cmloop_cell.spice").read_text())
    with pytest.raises(corners.CornersError, match=r"bp_bias.spice is missing \(make library"):
        corners.fixture_netlist("bp_lvds_tx", tmp_path / "runs", build)
    (build / "bp_bias").mkdir()
    (build / "bp_bias" / "bp_bias.spice").write_text((CASES / "cmloop_bias.spice").read_text())
    (build / "bp_lvds_tx" / "bp_lvds_tx.spice").write_text("* no driver here\n")
    with pytest.raises(corners.CornersError, match="holds no subcircuit bp_lvds_tx"):
        corners.fixture_netlist("bp_lvds_tx", tmp_path / "runs", build)


# The library's sign-off leaves the driver out while its benches do not fit the CI budget, so its values hold no
# driver row and this case fails on its missing input. It is a listed miss until the driver joins the sign-off.
@pytest.mark.xfail(strict=True, reason="signoff's library run holds no driver rows (signoff/pending, plan:cell:bp_lvds_tx)")
def test_driver_figures_agree_with_signoff(tmp_path):
    # signoff runs the driver on its schematic, so this is the fixtured path's point
    # tt's own iovdd is 3.3 V, so signoff's rows with no setting and those at vddio 3.3 name the same point.
    rows = ("tx_vod", "tx_vos", "tx_tail")
    expected = {row: signoff_values(row, "tt") + signoff_values(row, "tt vddio=3.3") for row in rows}
    for row, values in expected.items():
        assert values, f"signoff's values hold no {row} at tt"

    # run the same point through the corner runner on both schematic netlists
    benches, vos = runner_row("bp_lvds_tx", "tx_vos", (("vddio", (3.3,)),))
    listed = [vos] + [runner_row("bp_lvds_tx", row, ())[1] for row in ("tx_vod", "tx_tail")]
    netlist = corners.fixture_netlist("bp_lvds_tx", tmp_path)
    typical = bench.corner_of("tt")
    print("running tx_dc at tt, 25 C, vddio 3.3 V on the schematic bp_lvds_tx beside the schematic bp_bias")
    records = corners.measure(listed, benches, netlist, [typical], [typical], tmp_path, kind="schematic")
    assert len(list(tmp_path.glob("*/tx_dc*/**/run.log"))) == 1

    # hold each of signoff's values to the runner's value of the nearer data state
    for row in rows:
        simulated = [float(record["value"]) for record in records if record["row"] == row]
        assert len(simulated) == 2, f"the runner gave {len(simulated)} {row} values, not one a data state"
        for theirs in expected[row]:
            nearest = min(simulated, key=lambda mine: abs(mine / theirs - 1))
            print(f"{row}: corner runner {nearest:.6g}, signoff {theirs:.6g}")
            assert abs(nearest / theirs - 1) <= AGREEMENT
