# Datasheet writer tests

from pathlib import Path

import pytest

from bondpitch.views import datasheet

CASES = Path(__file__).parent / "cases"
RANGE = datasheet.Spec("term_r", "bp_term", "resistance", "ohm", 85, 115)
CEILING = datasheet.Spec("term_standby_iovdd", "bp_term", "standby", "uA", None, 1.0)
FLOOR = datasheet.Spec("tx_eye", "bp_lvds_tx", "eye", "mV", 200, None)


def value(row: str, number: float, where: str = "tt", run: str = "case") -> datasheet.Value:
    return datasheet.Value(row, where, number, "", run)


def picks(spec, values) -> dict:
    return {sense: pick.value for sense, pick in datasheet.worst(spec, values)}


def corners_values(name: str) -> list:
    return datasheet.read_values(CASES / name, datasheet.corner_runs.COLUMNS)


def write(tmp_path: Path, signoff: str, corners: str) -> str:
    out = tmp_path / "datasheet.md"
    code = datasheet.main(["bp_term", "--signoff", str(CASES / signoff), "--corners", str(CASES / corners), "--out", str(out)])
    assert code == 0
    return out.read_text()


def line_of(text: str, start: str) -> list[str]:
    lines = [line for line in text.splitlines() if line.startswith(start)]
    assert len(lines) == 1, f"expected one line starting {start!r}"
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


# Worst picks

def test_max_takes_greatest_in_both_orders():
    low, high = value("term_standby_iovdd", 0.2), value("term_standby_iovdd", 0.9)
    assert picks(CEILING, [low, high]) == {"greatest": 0.9}
    assert picks(CEILING, [high, low]) == {"greatest": 0.9}


def test_min_takes_least_in_both_orders():
    low, high = value("tx_eye", 210.0), value("tx_eye", 350.0)
    assert picks(FLOOR, [low, high]) == {"least": 210.0}
    assert picks(FLOOR, [high, low]) == {"least": 210.0}


def test_range_takes_least_and_greatest_in_both_orders():
    values = [value("term_r", 97.0), value("term_r", 85.5), value("term_r", 112.0)]
    assert picks(RANGE, values) == {"least": 85.5, "greatest": 112.0}
    assert picks(RANGE, values[::-1]) == {"least": 85.5, "greatest": 112.0}


def test_pick_names_corner_and_run():
    values = [value("term_r", 90.0, "tt vcm=1.2", "signoff"), value("term_r", 88.0, "ff temp=-40", "make corners")]
    least = dict(datasheet.worst(RANGE, values))["least"]
    assert (least.where, least.run) == ("ff temp=-40", "make corners")


def test_pick_ignores_other_rows():
    values = [value("term_standby_vdd", 5.0), value("term_standby_iovdd", 0.1)]
    assert picks(CEILING, values) == {"greatest": 0.1}


def test_figure_missing_is_not_measured():
    assert datasheet.worst(CEILING, [value("term_standby_vdd", 0.0)]) == [("greatest", None)]
    line = datasheet.figure_lines(CEILING, [])[0]
    assert "not measured" in line and "| 0 |" not in line


# Reading the tables

def test_read_values_takes_run_from_column():
    values = corners_values("sheet_corners.csv")
    assert values[0] == datasheet.Value("term_r", "ff temp=-40 vcm=0.05", 88.1, "ohm", "make corners case")


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        datasheet.read_signoff(tmp_path / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        corners_values("sheet_nokit.csv")


@pytest.mark.parametrize(
    "case, message",
    [
        ("sheet_garbled_value.csv", "sheet_garbled_value.csv:2 has value '88.1.2', not a number"),
        ("sheet_short_line.csv", "sheet_short_line.csv:3 has 5 fields, expected 6"),
        ("sheet_wrong_columns.csv", "sheet_wrong_columns.csv:1 has columns"),
        ("sheet_nan.csv", "not finite"),
    ],
)
def test_garbled_line_fails(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        corners_values(case)


def test_unknown_row_and_unit_fail():
    specs = datasheet.read_specs()
    with pytest.raises(datasheet.DatasheetError, match="nokit_r .* is not in the specification"):
        datasheet.check_rows(corners_values("sheet_unknown_row.csv"), specs)
    with pytest.raises(datasheet.DatasheetError, match="given in 'kohm'"):
        datasheet.check_rows(corners_values("sheet_wrong_unit.csv"), specs)


def test_main_fails_on_missing_or_garbled_input(tmp_path):
    out = tmp_path / "datasheet.md"
    signoff = str(CASES / "sheet_signoff.csv")
    print("writing a datasheet from a missing and from a garbled corner table")
    assert datasheet.main(["bp_term", "--signoff", signoff, "--corners", str(tmp_path / "none.csv"), "--out", str(out)]) == 1
    garbled = str(CASES / "sheet_garbled_value.csv")
    assert datasheet.main(["bp_term", "--signoff", signoff, "--corners", garbled, "--out", str(out)]) == 1
    assert not out.exists()


def test_cell_without_rows_fails(tmp_path):
    out = tmp_path / "datasheet.md"
    arguments = ["--signoff", str(CASES / "sheet_signoff.csv"), "--corners", str(CASES / "sheet_corners.csv")]
    assert datasheet.main(["nokit_cell", *arguments, "--out", str(out)]) == 1


# Whole datasheets

def test_datasheet_header_names_generator(tmp_path):
    text = write(tmp_path, "sheet_signoff.csv", "sheet_corners.csv")
    assert text.startswith("<!-- Generated by make datasheet (python -m bondpitch.views.datasheet bp_term)")


def test_datasheet_worst_across_files(tmp_path):
    print("signoff holds the greatest term_r and vdd standby, the corner runs the least term_r and iovdd standby")
    text = write(tmp_path, "sheet_signoff.csv", "sheet_corners.csv")
    assert line_of(text, "| term_r (least)")[3:8] == ["88.1", "ohm", "yes", "ff temp=-40 vcm=0.05", "make corners case"]
    assert line_of(text, "| term_r (greatest)")[3:7] == ["108.2", "ohm", "yes", "ss vcm=2.35"]
    assert line_of(text, "| term_r (greatest)")[7].startswith("signoff run")
    assert line_of(text, "| iovdd |")[:6] == ["iovdd", "0.004", "at most 1", "uA", "yes", "ff temp=125"]
    assert line_of(text, "| vdd |")[:6] == ["vdd", "0.02", "at most 1", "uA", "yes", "ss temp=125"]


def test_datasheet_worst_across_files_reversed(tmp_path):
    print("the corner runs hold the greatest term_r and vdd standby, signoff the least term_r and iovdd standby")
    text = write(tmp_path, "sheet_signoff_reversed.csv", "sheet_corners_reversed.csv")
    assert line_of(text, "| term_r (least)")[3:7] == ["86.5", "ohm", "yes", "tt vcm=0.05"]
    assert line_of(text, "| term_r (greatest)")[3:8] == ["112", "ohm", "yes", "ff temp=125 vcm=2.35", "make corners case"]
    assert line_of(text, "| iovdd |")[:6] == ["iovdd", "0.009", "at most 1", "uA", "yes", "tt temp=125"]
    assert line_of(text, "| vdd |")[:6] == ["vdd", "0.05", "at most 1", "uA", "yes", "tt temp=125"]


def test_datasheet_states_missing_figures(tmp_path):
    text = write(tmp_path, "sheet_signoff.csv", "sheet_corners.csv")
    for row in ("term_pad_leak", "term_pad_off", "term_vdd_loss"):
        assert line_of(text, f"| {row} |")[3] == "not measured"


@pytest.mark.parametrize("spec, value, answer", [
    (RANGE, 85.0, "yes"), (RANGE, 84.999, "no"), (RANGE, 115.0, "yes"), (RANGE, 115.001, "no"),
    (CEILING, 1.0, "yes"), (CEILING, 1.001, "no"),
    (FLOOR, 200.0, "yes"), (FLOOR, 199.9, "no"),
])
def test_met_just_inside_and_past_each_limit(spec, value, answer):
    assert datasheet.met(spec, value) == answer


# Extraction named per cell

@pytest.mark.parametrize("setting, words", [("rc", "with wire resistance"), ("c", "with capacitance only")])
def test_extraction_of_a_cell_is_named(setting, words):
    config = {"cell": [{"name": "bp_term", "parasitics": setting}, {"name": "other"}]}
    assert datasheet.extraction("bp_term", config) == f"The figures of `bp_term` are simulated on its layout extracted {words}."


def test_extraction_falls_back_to_the_library_setting():
    config = {"library": {"parasitics": "rc"}, "cell": [{"name": "bp_term"}]}
    assert "with wire resistance" in datasheet.extraction("bp_term", config)


@pytest.mark.parametrize("config, words", [
    ({"cell": []}, "0 \\[\\[cell\\]\\] entries named bp_term"),
    ({"cell": [{"name": "bp_term", "parasitics": "rcc"}]}, "neither rc nor c"),
])
def test_unknown_extraction_fails(config, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.extraction("bp_term", config)


def test_written_datasheet_names_the_sign_off_extraction(tmp_path):
    text = write(tmp_path, "sheet_signoff.csv", "sheet_corners.csv")
    assert "The figures of `bp_term` are simulated on its layout extracted with wire resistance." in text


def test_schematic_figures_stay_out_of_the_datasheet(tmp_path):
    print("signoff holds a term_r of 150 ohm on the schematic and a bias row of a cell not asked for")
    text = write(tmp_path, "sheet_signoff_schematic.csv", "sheet_corners.csv")
    assert line_of(text, "| term_r (greatest)")[3] == "108.2"
    assert "bias_iref" not in text
    plain = write(tmp_path, "sheet_signoff.csv", "sheet_corners.csv")
    counts = [line.split("|")[-2] for line in text.split("## Runs")[1].splitlines() if line.startswith("| ")]
    plain_counts = [line.split("|")[-2] for line in plain.split("## Runs")[1].splitlines() if line.startswith("| ")]
    assert counts == plain_counts


def test_unknown_netlist_kind_fails():
    with pytest.raises(datasheet.DatasheetError, match="sheet_netlist_unknown.csv:2 has netlist 'extracted'"):
        datasheet.read_values(CASES / "sheet_netlist_unknown.csv", datasheet.SIGNOFF_COLUMNS, "case")


# Rules of use

def test_usage_notes_are_read_from_the_cell(tmp_path):
    folder = tmp_path / "cells" / "bp_case"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text('[datasheet]\nnotes = ["Raise en first."]\n')
    print("reading one note")
    assert datasheet.usage_notes("bp_case", tmp_path) == ["Raise en first."]
    (folder / "cell.toml").write_text("pitches = 1\n")
    assert datasheet.usage_notes("bp_case", tmp_path) == []


@pytest.mark.parametrize("text", ['[datasheet]\nnotes = "Raise en first."\n', '[datasheet]\nnotes = [""]\n',
                                  '[datasheet]\nnotes = [3]\n', "[datasheet\n"])
def test_garbled_usage_notes_fail(tmp_path, text):
    folder = tmp_path / "cells" / "bp_case"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text(text)
    print(f"reading {text!r}")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.usage_notes("bp_case", tmp_path)


def test_missing_cell_description_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        datasheet.usage_notes("nokit_cell", tmp_path)


def test_bias_rules_reach_the_datasheet():
    notes = datasheet.usage_notes("bp_bias")
    print(notes)
    assert any("at least 10 µs before" in note for note in notes)
    assert any("each side of a pad ring" in note for note in notes)
    assert any("shares a line by abutment from one enable" in note for note in notes)


# Standby selection over three cells
# Each cell's worst current sits at another corner, in signoff's table for some and in the corner runs'
# for others. The reversed pair moves each worst to the cell's other corner.

THREE = ["bp_term", "bp_bias", "--schematic", "bp_lvds_tx"]


def write_three(tmp_path: Path, signoff: str, corners: str) -> str:
    out = tmp_path / "datasheet.md"
    code = datasheet.main([*THREE, "--signoff", str(CASES / signoff), "--corners", str(CASES / corners),
                           "--out", str(out)])
    assert code == 0
    return out.read_text()


def summary(text: str) -> dict:
    section = text.split("## Standby current")[1].split("\n## ")[0]
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in section.splitlines()
            if line.startswith("| bp_")]
    return {(row[0], row[1]): (row[2], row[6], row[7].split(" 20")[0]) for row in rows}


def test_standby_of_three_cells_at_different_corners(tmp_path):
    print("term worst at ff 125 and sf -40, bias at ss and tt 125, driver at tt 125 and ff 125")
    picks = summary(write_three(tmp_path, "sheet_standby_signoff.csv", "sheet_standby_corners.csv"))
    assert picks == {
        ("bp_term", "iovdd"): ("0.0044", "ff temp=125", "make corners case"),
        ("bp_term", "vdd"): ("0.0021", "sf temp=-40", "make corners case"),
        ("bp_bias", "iovdd"): ("0.0075", "ss temp=125", "signoff run"),
        ("bp_bias", "vdd"): ("0.0023", "tt temp=125", "signoff run"),
        ("bp_lvds_tx", "iovdd"): ("0.017", "tt temp=125", "signoff run"),
        ("bp_lvds_tx", "vdd"): ("0.0041", "ff temp=125", "make corners case"),
    }


def test_standby_of_three_cells_reversed(tmp_path):
    print("the same corners with each cell's two values swapped")
    picks = summary(write_three(tmp_path, "sheet_standby_signoff_reversed.csv", "sheet_standby_corners_reversed.csv"))
    assert picks == {
        ("bp_term", "iovdd"): ("0.0031", "ss temp=125", "signoff run"),
        ("bp_term", "vdd"): ("0.0021", "tt temp=25", "signoff run"),
        ("bp_bias", "iovdd"): ("0.0075", "ff temp=125", "make corners case"),
        ("bp_bias", "vdd"): ("0.0023", "ff temp=125", "make corners case"),
        ("bp_lvds_tx", "iovdd"): ("0.017", "ss temp=-40", "make corners case"),
        ("bp_lvds_tx", "vdd"): ("0.0041", "ss temp=125", "signoff run"),
    }


def test_layout_figures_of_a_schematic_cell_stay_out(tmp_path):
    print("the corner table holds a driver standby of 5 uA marked layout, which must not be picked")
    text = write_three(tmp_path, "sheet_standby_signoff.csv", "sheet_standby_corners.csv")
    assert "| 5 |" not in text and "5 |" not in line_of(text, "| bp_lvds_tx | iovdd |")[2]


def test_standby_of_three_cells_fails_on_garbled_or_missing_input(tmp_path):
    out = tmp_path / "datasheet.md"
    signoff = str(CASES / "sheet_standby_signoff.csv")
    print("writing the three-cell datasheet from a garbled and from a missing corner table")
    for corners in (CASES / "sheet_standby_garbled.csv", tmp_path / "none.csv"):
        assert datasheet.main([*THREE, "--signoff", signoff, "--corners", str(corners), "--out", str(out)]) == 1
    assert not out.exists()


def test_driver_section_states_every_corner_and_the_standard(tmp_path):
    text = write_three(tmp_path, "sheet_standby_signoff.csv", "sheet_standby_corners.csv")
    assert "simulated on its schematic netlist, because its layout is not drawn yet" in text
    assert line_of(text, "| ff temp=-40 | 378.3")[:3] == ["ff temp=-40", "378.3 to 378.4", "1.231"]
    assert line_of(text, "| tt temp=125 | not measured")[6:8] == ["0.017", "0.0031"]
    assert line_of(text, "| sf temp=-40 | not measured")[-1] == "none"
    assert "TIA/EIA-644-A, Electrical Characteristics of Low Voltage Differential Signaling (LVDS) Interface Circuits" in text
    assert line_of(text, "| tx_vod | differential")[2:4] == ["247 to 454", "341.6 to 378.4"]
    assert line_of(text, "| from the LEF view |") == ["from the LEF view", "open, no layout yet", "14400"]


# Corners of a value

@pytest.mark.parametrize("where, label", [
    ("ss temp=125", "ss"), ("tt vddio=3.0", "tt"), ("tt temp=125", "tt temp=125"),
    ("ff temp=-40 vddio=3.6", "ff temp=-40"), ("ss vcm=2.35", "ss"),
])
def test_corner_label_of_a_value(where, label):
    assert datasheet.corner_label(where, datasheet.bench.read_corners()) == label


@pytest.mark.parametrize("where, words", [("ff vddio=3.6", "names no temperature"), ("tt temp=hot", "not a number")])
def test_garbled_corner_of_a_value_fails(where, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.corner_label(where, datasheet.bench.read_corners())


def test_span_of_a_corner():
    assert datasheet.span(RANGE, [value("term_r", 97.0), value("term_r", 91.0)]) == "91 to 97"
    assert datasheet.span(RANGE, [value("term_r", 91.0), value("term_r", 97.0)]) == "91 to 97"
    assert datasheet.span(CEILING, [value("x", 0.3), value("x", 0.2)]) == "0.3"
    assert datasheet.span(FLOOR, [value("x", 230.0), value("x", 210.0)]) == "210"
    assert datasheet.span(RANGE, []) == "not measured"


def test_unknown_row_of_a_cell_fails():
    specs = datasheet.read_specs()
    with pytest.raises(datasheet.DatasheetError, match="names term_r, which is no row of bp_lvds_tx"):
        datasheet.row_list({"corners": ["tx_vod", "term_r"]}, "corners", specs, "bp_lvds_tx")
    with pytest.raises(datasheet.DatasheetError, match="must be a list of row names"):
        datasheet.row_list({"corners": "tx_vod"}, "corners", specs, "bp_lvds_tx")


def test_row_note_stands_beside_its_row():
    note = "The driver does not carry data yet."
    line = datasheet.figure_lines(CEILING, [], note)[0]
    print(line)
    assert "| not measured. The driver does not carry data yet. | uA | no |" in line
    line = datasheet.figure_lines(CEILING, [value("term_standby_iovdd", 0.2)], note)[0]
    assert "| 0.2. The driver does not carry data yet. | uA | yes |" in line
    assert "carry data" not in datasheet.figure_lines(CEILING, [value("term_standby_iovdd", 0.2)])[0]


@pytest.mark.parametrize("notes, words", [
    ({"term_r": "A note."}, "names term_r, which is no row of bp_lvds_tx"),
    ({"tx_eye": ""}, "must be a sentence"),
    ({"tx_eye": 3}, "must be a sentence"),
    ({"tx_eye": "a | b"}, "must be a sentence"),
    ("tx_eye", "must be a table"),
])
def test_garbled_row_note_fails(notes, words):
    specs = datasheet.read_specs()
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.row_notes({"row_notes": notes}, specs, "bp_lvds_tx")


def test_driver_data_note_reaches_the_datasheet(tmp_path):
    text = write_three(tmp_path, "sheet_standby_signoff.csv", "sheet_standby_corners.csv")
    for row in ("| tx_eye |", "| tx_pw (least) |", "| tx_pw (greatest) |"):
        assert "The driver does not carry data yet." in line_of(text, row)[3]


# The kit's pad cell

def test_lef_area_reads_one_macro():
    assert datasheet.lef_area(CASES / "kit_pad_case.lef", "nokit_pad_a") == 14400.0


@pytest.mark.parametrize("macro, words", [
    ("nokit_pad_b", "has no macro nokit_pad_b"),
    ("nokit_pad_two", "2 readable sizes"),
    ("nokit_pad_garbled", "0 readable sizes"),
])
def test_lef_area_missing_or_garbled_fails(macro, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.lef_area(CASES / "kit_pad_case.lef", macro)
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        datasheet.lef_area(CASES / "nokit.lef", macro)


def test_leakage_takes_the_greatest_state_of_each_supply():
    # iovdd: 330 and 660 pW, the greater last; vdd: 240 and 120 pW, the greater first
    leakage = datasheet.liberty_leakage(CASES / "kit_leakage_case.lib", "nokit_first")
    print(leakage)
    assert (leakage.library, leakage.vdd, leakage.vddio, leakage.temp) == ("nokit_io_typ", 1.2, 3.3, 25.0)
    assert leakage.current_ua["iovdd"] == pytest.approx(660e-12 / 3.3 * 1e6)
    assert leakage.current_ua["vdd"] == pytest.approx(240e-12 / 1.2 * 1e6)


@pytest.mark.parametrize("cell, words", [
    ("nokit_no_vdd", "no leakage on vdd"),
    ("nokit_garbled", "has no single value and supply"),
    ("nokit_quiet", "no leakage on iovdd"),
    ("nokit_absent", "has no cell nokit_absent"),
])
def test_leakage_missing_or_garbled_fails(cell, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.liberty_leakage(CASES / "kit_leakage_case.lib", cell)


def test_kit_pad_leakage_against_its_liberty_power():
    # hand figure: the greatest iovdd state of the typical library, 172.828 pW, over 3.3 V
    found = dict(datasheet.kit_leakages(datasheet.kit_io_root() / "lib", "sg13g2_IOPadOut4mA",
                                        datasheet.bench.read_corners()))
    print({label: leakage.current_ua for label, leakage in found.items()})
    assert list(found) == ["tt", "ss", "ff temp=-40"]
    assert found["tt"].current_ua["iovdd"] == pytest.approx(172.828e-12 / 3.3 * 1e6, rel=1e-6)
    assert found["tt"].library == "sg13g2_io_typ_1p2V_3p3V_25C"


def test_kit_pad_area_against_its_pitch():
    # hand figure: one pad pitch of 80 um by the 180 um site
    assert datasheet.lef_area(datasheet.kit_io_root() / "lef" / "sg13g2_io.lef", "sg13g2_IOPadOut4mA") == 80 * 180


def test_corner_runs_of_two_tables_are_read_together(tmp_path):
    out = tmp_path / "datasheet.md"
    print("the driver's corner runs and the other cells' corner runs in two tables")
    driver = tmp_path / "driver.csv"
    lines = (CASES / "sheet_standby_corners.csv").read_text().splitlines()
    driver.write_text("\n".join([lines[0]] + [line for line in lines[1:] if line.startswith("tx_")]) + "\n")
    others = tmp_path / "others.csv"
    others.write_text("\n".join([lines[0]] + [line for line in lines[1:] if not line.startswith("tx_")]) + "\n")
    arguments = [*THREE, "--signoff", str(CASES / "sheet_standby_signoff.csv"), "--out", str(out)]
    assert datasheet.main([*arguments, "--corners", str(others), "--corners", str(driver)]) == 0
    text = out.read_text()
    assert summary(text) == summary(write_three(tmp_path, "sheet_standby_signoff.csv", "sheet_standby_corners.csv"))
    assert f"{others} and {driver}" in text.splitlines()[0]
    assert datasheet.main([*arguments, "--corners", str(others), "--corners", str(tmp_path / "none.csv")]) == 1
