# Bench runner tests

import dataclasses
from pathlib import Path

import pytest

from bondpitch.bench import run as bench

CASES = Path(__file__).parent / "cases"
CELL = CASES / "tiny_cell.spice"


def job(tmp_path: Path, deck: str, corner: str = "tt", expect=None, at=None) -> bench.Job:
    return bench.Job(CASES / deck, bench.corner_of(corner), CELL, at or {}, expect or {}, tmp_path)


# Parsing

def test_parse_reads_figures_in_order():
    figures = bench.parse("x\nr_ohm = 91.5\nr_ohm = -1e-3\n", {"r_ohm": 2})
    assert figures == {"r_ohm": [91.5, -0.001]}


def test_parse_accepts_measure_lines():
    figures = bench.parse("tpd_ns = 1.25e+00 targ= 2e-09 trig= 1e-09\n", {"tpd_ns": 1})
    assert figures["tpd_ns"] == [1.25]


def test_parse_ignores_ngspice_chatter():
    text = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nv(a)/1m = 4.5e+01\n"
    assert bench.parse(text, {}) == {}


@pytest.mark.parametrize("line", ["r_ohm = ", "r_ohm = 12.5.3", "r_ohm = 12 ohm", "r_ohm = nan", "r_ohm = 1 2"])
def test_parse_fails_on_garbled_figure(line):
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse(line + "\n", {})


def test_parse_fails_on_infinite_figure():
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.parse("r_ohm = 1e999\n", {})


def test_parse_fails_on_missing_figure():
    with pytest.raises(bench.BenchError, match="r_ohm is missing"):
        bench.parse("other = 1\n", {"r_ohm": 1})


def test_parse_fails_one_value_short_and_one_over():
    text = "pad_ua = 1\n" * 9
    with pytest.raises(bench.BenchError, match="9 values, expected 10"):
        bench.parse(text, {"pad_ua": 10})
    with pytest.raises(bench.BenchError, match="11 values, expected 10"):
        bench.parse(text + "pad_ua = 1\n" * 2, {"pad_ua": 10})
    assert len(bench.parse(text + "pad_ua = 1\n", {"pad_ua": 10})["pad_ua"]) == 10


@pytest.mark.parametrize(
    "line", ["Error: no such vector vx", "Simulation interrupted due to error!", "Warning: source stepping failed"]
)
def test_parse_fails_on_ngspice_error(line):
    with pytest.raises(bench.BenchError, match="ngspice reported"):
        bench.parse(f"r_ohm = 1\n{line}\n", {"r_ohm": 1})


# Worst-case picks

def test_worst_takes_greatest_in_both_orders():
    assert bench.worst([0.2, 0.9], "max") == 0.9
    assert bench.worst([0.9, 0.2], "max") == 0.9


def test_worst_takes_least_in_both_orders():
    assert bench.worst([85.5, 97.0], "min") == 85.5
    assert bench.worst([97.0, 85.5], "min") == 85.5


def test_worst_of_spans_runs_in_both_orders():
    low = {"iovdd_ua": [0.01, 0.02]}
    high = {"iovdd_ua": [0.5]}
    assert bench.worst_of([low, high], "iovdd_ua", "max") == 0.5
    assert bench.worst_of([high, low], "iovdd_ua", "max") == 0.5
    assert bench.worst_of([high, low], "iovdd_ua", "min") == 0.01


def test_worst_fails_on_empty_or_missing():
    with pytest.raises(bench.BenchError):
        bench.worst([], "max")
    with pytest.raises(bench.BenchError, match="missing"):
        bench.worst_of([{"r_ohm": [90.0]}, {}], "r_ohm", "max")
    with pytest.raises(ValueError):
        bench.worst([1.0], "mean")


# Corners and header

def test_corner_label_and_folder(tmp_path):
    cold = bench.corner_of("ss@-40")
    assert cold.process == "ss" and cold.temp == -40 and cold.res == "wcs"
    assert cold.label == "ss_-40C"
    assert bench.corner_of("ss").label == "ss"
    assert bench.corner_of("ss").folder == "ss_125C"
    folder = job(tmp_path, "tiny_ok.sp", "ss@-40", at={"vcm": 1.2}).folder
    assert folder == tmp_path / "ss_-40C" / "tiny_ok" / "vcm=1.2" / "nominal"


@pytest.mark.parametrize("first, second", [("ss", "ss@-40"), ("ss@-40", "ss"), ("tt@27", "tt@27.0000001")])
def test_corners_apart_in_temperature_get_their_own_folders(tmp_path, first, second):
    jobs = [job(tmp_path, "tiny_ok.sp", corner, {"supply_ua": 1}) for corner in (first, second)]
    print(f"{first} runs in {jobs[0].folder}, {second} in {jobs[1].folder}")
    assert jobs[0].folder != jobs[1].folder
    for each in jobs:
        bench.run(each)
    for each in jobs:
        assert f".temp {bench.exact(each.corner.temp)}\n" in (each.folder / "deck.sp").read_text()


def test_corners_apart_outside_the_label_get_their_own_folders(tmp_path):
    slow = bench.corner_of("ss")
    typical_models = dataclasses.replace(slow, res="typ", cap="typ", hbt="typ")
    other_supply = dataclasses.replace(slow, vdd=1.2)
    corners = [slow, typical_models, other_supply]
    assert len({corner.label for corner in corners}) == 1
    folders = [bench.Job(CASES / "tiny_ok.sp", corner, CELL, {}, {}, tmp_path).folder for corner in corners]
    print("folders " + ", ".join(str(folder.relative_to(tmp_path)) for folder in folders))
    assert len(set(folders)) == 3
    assert folders[1].parent.parent.name == "ss_125C_res=typ_cap=typ_hbt=typ"


def test_no_run_folder_holds_another(tmp_path):
    # a run empties its folder first, so a folder inside another run's would vanish under it
    jobs = [job(tmp_path, "tiny_ok.sp", "tt", {"supply_ua": 1}),
            job(tmp_path, "tiny_ok.sp", "tt", {"supply_ua": 1}, {"vddio": 3.0}),
            dataclasses.replace(job(tmp_path, "tiny_ok.sp", "tt", {"supply_ua": 1}), sample=1),
            dataclasses.replace(job(tmp_path, "tiny_ok.sp", "tt", {"supply_ua": 1}, {"vddio": 3.0}), sample=1)]
    folders = [each.folder for each in jobs]
    print("folders " + ", ".join(str(folder.relative_to(tmp_path)) for folder in folders))
    assert len(set(folders)) == len(folders)
    for one in folders:
        for other in folders:
            assert one == other or one not in other.parents, f"{other} lies inside {one}"


def test_parameter_points_get_their_own_folders(tmp_path):
    points = [{"vdd": 1.2}, {"vdd": 1.2000001}]
    jobs = [job(tmp_path, "tiny_ok.sp", "tt", {"supply_ua": 1}, at) for at in points]
    print(f"parameter points run in {jobs[0].folder} and {jobs[1].folder}")
    assert jobs[0].folder != jobs[1].folder
    figures = [bench.run(each)["supply_ua"][0] for each in jobs]
    for each, at in zip(jobs, points):
        assert f".param vdd={bench.exact(at['vdd'])}\n" in (each.folder / "deck.sp").read_text()
    assert figures[0] == pytest.approx(1200.0, rel=1e-6)


def test_locked_corners_come_from_the_limits_file():
    corners = bench.read_corners(CASES / "limits_corners.toml")
    typical, slow = corners["tt"], corners["ss"]
    assert (typical.process, typical.vdd, typical.vddio, typical.temp) == ("tt", 1.25, 3.4, 30)
    assert (typical.res, typical.cap, typical.hbt) == ("typ", "typ", "typ")
    assert (slow.vdd, slow.vddio, slow.temp, slow.res, slow.cap, slow.hbt) == (1.05, 2.9, 110, "wcs", "wcs", "wcs")


def test_runner_corners_match_the_locked_file():
    locked = bench.read_corners(bench.LIMITS)
    assert bench.corner_of("tt") == locked["tt"]
    assert bench.corner_of("ss") == locked["ss"]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.read_corners(tmp_path / "nokit.limits.toml")
    table = bench.CornerTable(tmp_path / "nokit.limits.toml")
    with pytest.raises(bench.BenchError, match="is missing"):
        table["tt"]


@pytest.mark.parametrize(
    "case, message",
    [
        ("limits_garbled.toml", "not readable TOML"),
        ("limits_no_ss.toml", "no \\[\\[corner\\]\\] named ss"),
        ("limits_text_vdd.toml", "no number for vdd"),
        ("limits_no_vddio.toml", "no number for params.vddio"),
        ("tiny_cell.spice", "not readable TOML"),
    ],
)
def test_garbled_limits_file_fails(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_corners(CASES / case)


def test_limits_file_without_corners_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(bench.BenchError, match="no \\[\\[corner\\]\\] tables"):
        bench.read_corners(path)


def test_extra_corners_of_make_corners():
    locked = bench.read_corners(CASES / "limits_corners.toml")
    plain = bench.extra_corners(False, locked)
    assert [(corner.name, corner.temp) for corner in plain] == [
        ("ff", -40), ("ff", 125), ("sf", -40), ("fs", -40), ("ss", -40)
    ]
    fast = plain[0]
    assert (fast.process, fast.vdd, fast.vddio, fast.res, fast.cap) == ("ff", 1.32, 3.6, "bcs", "bcs")
    assert plain[-1] == locked["ss"].at_temp(-40)
    swept = bench.extra_corners(True, locked)
    assert swept[-2:] == [locked["tt"].at_temp(125), locked["ss"].at_temp(125)]


def test_unknown_corner_fails():
    with pytest.raises(bench.BenchError, match="unknown corner nokit"):
        bench.corner_of("nokit")


def test_at_values_expand_every_combination():
    combos = bench.at_values(["vcm=0.05,1.2", "vddio=3.0,3.6"])
    assert len(combos) == 4 and {"vcm": 1.2, "vddio": 3.6} in combos
    with pytest.raises(bench.BenchError):
        bench.at_values(["vcm"])


def test_header_lets_at_values_override_corner(tmp_path):
    kit = bench.kit_root()
    text = bench.header(bench.CORNERS["ss"], CELL, {"vddio": 3.6, "vcm": 1.2}, kit)
    assert "mos_ss" in text and "res_wcs" in text and ".temp 125" in text
    assert ".param vddio=3.6" in text and text.count(".param vddio=") == 1
    assert ".param vcm=1.2" in text


def test_header_fails_on_missing_section():
    corner = bench.Corner("odd", "nokit", 1.2, 3.3, 25)
    with pytest.raises(bench.BenchError, match="no section mos_nokit"):
        bench.header(corner, CELL, {}, bench.kit_root())


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(bench.BenchError, match="PDK_ROOT"):
        bench.kit_root()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(bench.BenchError, match="spiceinit"):
        bench.kit_root()


def test_compose_puts_header_after_title():
    text = bench.compose("title\nv1 a 0 1\n.end\n", "* head\n", "deck.sp")
    assert text.splitlines()[:3] == ["title", "* head", "v1 a 0 1"]


def test_compose_fails_without_title():
    with pytest.raises(bench.BenchError, match="no title"):
        bench.compose(".param x=1\n", "", "deck.sp")



# Mismatch samples

SIGNOFF_SAMPLE = Path(__file__).parent / "fixtures" / "signoff_bias_dc_tt_sample_7.sp"


def model_lines(text: str) -> list[str]:
    # the lines that choose models, seed, temperature and parameters, up to the cell include
    lines = []
    for line in text.splitlines()[1:]:
        if line.startswith(".include") and not line.endswith(".lib"):
            break
        if not line.startswith("*"):
            lines.append(line.strip())
    return lines


def test_sample_header_matches_signoff_run():
    # the fixture is run.sp of signoff sim bias_dc --corner tt --schematic --samples 30, sample 7
    kit = bench.kit_root()
    expected = model_lines(SIGNOFF_SAMPLE.read_text().replace("/opt/pdk/ihp-sg13g2", str(kit)))
    ours = model_lines("title\n" + bench.header(bench.CORNERS["tt"], CELL, {}, kit, sample=7))
    print("\n".join(ours))
    assert ours == expected
    assert ".option seed=7" in ours


def test_plain_header_takes_no_seed_or_mismatch():
    text = bench.header(bench.CORNERS["tt"], CELL, {}, bench.kit_root())
    assert "seed" not in text and "mismatch" not in text


@pytest.mark.parametrize("sample", [0, -1, True, 1.0])
def test_sample_numbers_start_at_one(sample):
    with pytest.raises(bench.BenchError, match="numbered from 1"):
        bench.header(bench.CORNERS["tt"], CELL, {}, bench.kit_root(), sample=sample)


@pytest.mark.parametrize("count", [0, -3])
def test_sample_count_must_be_positive(tmp_path, count):
    with pytest.raises(bench.BenchError, match="sample count"):
        bench.sample_jobs(job(tmp_path, "tiny_ok.sp"), count)


def test_samples_get_their_own_folders(tmp_path):
    jobs = bench.sample_jobs(job(tmp_path, "tiny_ok.sp"), 2)
    assert [each.sample for each in jobs] == [1, 2]
    assert jobs[0].folder == tmp_path / "tt_25C" / "tiny_ok" / "sample_1"
    assert jobs[0].folder != jobs[1].folder


def mismatch_job(root: Path, sample: int) -> bench.Job:
    return bench.Job(CASES / "tiny_mismatch.sp", bench.corner_of("tt"), CASES / "tiny_mismatch.spice", {},
                     {"vgs_mv": 1}, root, sample)


def test_two_samples_differ_and_a_sample_repeats(tmp_path):
    print("running the tiny diode as samples 1 and 2, and sample 1 again")
    first = bench.run(mismatch_job(tmp_path / "first", 1))["vgs_mv"][0]
    second = bench.run(mismatch_job(tmp_path / "first", 2))["vgs_mv"][0]
    again = bench.run(mismatch_job(tmp_path / "again", 1))["vgs_mv"][0]
    plain = bench.run(bench.Job(CASES / "tiny_mismatch.sp", bench.corner_of("tt"), CASES / "tiny_mismatch.spice",
                                {}, {"vgs_mv": 1}, tmp_path / "plain"))["vgs_mv"][0]
    print(f"sample 1 {first:.4f} mV, sample 2 {second:.4f} mV, sample 1 again {again:.4f} mV, plain {plain:.4f} mV")
    assert first == again
    # sigma of delvto on a 1 um x 1 um hv NMOS is 7 mV, so two draws lie well over a microvolt apart
    assert abs(first - second) > 1e-3
    assert first != plain


def test_spread_is_the_sample_sigma():
    mean, sigma = bench.spread([1.0, 2.0, 3.0])
    assert mean == 2.0 and sigma == pytest.approx(1.0)
    with pytest.raises(bench.BenchError, match="two samples"):
        bench.spread([1.0])


# Whole runs through ngspice

def test_run_prints_figures_at_each_corner(tmp_path):
    print("running tiny_ok at tt and ss")
    typical = bench.run(job(tmp_path, "tiny_ok.sp", "tt", {"supply_ua": 1, "other_ua": 2}))
    slow = bench.run(job(tmp_path, "tiny_ok.sp", "ss", {"supply_ua": 1}))
    assert typical["supply_ua"] == [pytest.approx(1200.0, rel=1e-6)]
    assert typical["other_ua"] == [pytest.approx(3300.0, rel=1e-6)] * 2
    assert slow["supply_ua"] == [pytest.approx(1080.0, rel=1e-6)]
    assert (tmp_path / "tt_25C" / "tiny_ok" / "nominal" / "run.log").exists()


def test_run_fails_on_garbled_output(tmp_path):
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.run(job(tmp_path, "tiny_garbled.sp", expect={"supply_ua": 1}))


def test_run_fails_on_missing_figure(tmp_path):
    with pytest.raises(bench.BenchError, match="supply_ua is missing"):
        bench.run(job(tmp_path, "tiny_missing.sp", expect={"supply_ua": 1}))


def test_run_fails_on_ngspice_error(tmp_path):
    with pytest.raises(bench.BenchError, match="ngspice reported"):
        bench.run(job(tmp_path, "tiny_error.sp", expect={"supply_ua": 1}))


def test_run_refuses_deck_with_own_models(tmp_path):
    with pytest.raises(bench.BenchError, match="loads its own file"):
        bench.run(job(tmp_path, "tiny_own_models.sp", expect={"supply_ua": 1}))


def test_run_many_keeps_job_order(tmp_path):
    print("running tiny_ok at ss and tt in a pool of two")
    jobs = [job(tmp_path, "tiny_ok.sp", "ss"), job(tmp_path, "tiny_ok.sp", "tt")]
    results = bench.run_many(jobs, workers=2)
    assert [result["supply_ua"][0] for result in results] == [pytest.approx(1080.0), pytest.approx(1200.0)]
