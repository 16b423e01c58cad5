# View writer tests

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from bondpitch.layout.geometry import Box, Drawing
from bondpitch.views.lef import LefError, lef_text, write_lef
from bondpitch.views.liberty import CellTiming, Corner, LibertyError, driver_logic, library_text, write_liberty
from bondpitch.views.verilog import ModelError, model_text, write_model

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PINS = {
    "iovdd": {"direction": "inout", "use": "power", "voltage": "vddio"},
    "iovss": {"direction": "inout", "use": "ground"},
    "vdd": {"direction": "inout", "use": "power", "voltage": "vdd"},
    "vss": {"direction": "inout", "use": "ground"},
    "padp": {"direction": "inout", "use": "signal"},
    "padn": {"direction": "inout", "use": "signal"},
    "en": {"direction": "input", "use": "signal", "domain": "vdd"},
}
SIGNALS = ["padp", "padn", "en"]
CAPACITANCE = {"padp": 0.9467, "padn": 0.8912, "en": 0.0348}
CORNER = Corner("ss", "ss", 1.08, 3.0, 125.0)


def tool(name: str) -> str:
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so this check cannot run"
    return path


def drawing(width: int = 160000, height: int = 180000) -> Drawing:
    cell = Drawing("bp_viewtest", width, height)
    for index, net in enumerate(PINS):
        x = 5000 + index * 20000
        cell.add("Metal2", Box(x, 0, x + 2000, 3000), net)
        cell.pin(net, "Metal2", Box(x, 0, x + 2000, 3000))
    cell.pin("padp", "Metal3", Box(5000, 0, 75000, 3000))

    # leave one Metal4 piece and one Metal2 piece outside every pin
    cell.add("Metal4", Box(1000, 90000, 159000, 95000), "iovss")
    cell.add("Metal2", Box(20000, 50000, 30000, 52000), "mid")
    cell.add("Metal3", Box(5000, 0, 75000, 3000), "padp")
    return cell


def blocks(text: str, keyword: str) -> dict[str, str]:
    found = re.findall(rf"^  {keyword} (\S+)\n(.*?)^  END \1$", text, re.MULTILINE | re.DOTALL)
    return dict(found)


def obstruction_layers(text: str) -> dict[str, list[str]]:
    section = re.search(r"^  OBS\n(.*?)^  END$", text, re.MULTILINE | re.DOTALL)
    assert section, "no OBS section"
    layers: dict[str, list[str]] = {}
    for layer, rect in re.findall(r"LAYER (\S+) ;\n\s+(RECT [^;]*;)", section.group(1)):
        layers.setdefault(layer, []).append(rect)
    return layers


# LEF

def test_lef_writes_every_pin_with_its_rects(tmp_path):
    path = write_lef(drawing(), PINS, "sg13g2_ioSite", tmp_path / "bp_viewtest.lef", "PAD INOUT", "bondpitch.test")
    text = path.read_text()
    pins = blocks(text, "PIN")
    print(f"pins written: {list(pins)}")
    assert list(pins) == list(PINS)
    assert "LAYER Metal2 ;\n        RECT 5.000 0.000 7.000 3.000 ;" in pins["iovdd"]
    assert "LAYER Metal3 ;\n        RECT 5.000 0.000 75.000 3.000 ;" in pins["padp"]
    assert "DIRECTION INPUT ;" in pins["en"] and "USE POWER ;" in pins["vdd"]
    assert "SIZE 160.000 BY 180.000 ;" in text and "CLASS PAD INOUT ;" in text


def test_lef_header_names_the_generator():
    text = lef_text(drawing(), PINS, "sg13g2_ioSite", "BLOCK", "bondpitch.test")
    assert text.splitlines()[0] == "# bp_viewtest abstract, written by bondpitch.test; do not edit"


def test_lef_obstructs_metal_that_no_pin_covers():
    layers = obstruction_layers(lef_text(drawing(), PINS, "sg13g2_ioSite", "BLOCK", "bondpitch.test"))
    print(f"obstructed layers: {layers}")
    assert layers["Metal4"] == ["RECT 1.000 90.000 159.000 95.000 ;"]
    assert layers["Metal2"] == ["RECT 5.000 0.000 127.000 52.000 ;"]

    # a layer whose metal all lies under pins needs no obstruction
    assert "Metal3" not in layers


def test_lef_port_without_pin_shape_fails():
    cell = drawing()
    cell.pins = [pin for pin in cell.pins if pin.net != "en"]
    with pytest.raises(LefError, match="ports without a pin shape: en"):
        lef_text(cell, PINS, "sg13g2_ioSite", "BLOCK", "bondpitch.test")


@pytest.mark.parametrize("width, height", [(0, 180000), (160000, 0)])
def test_lef_drawing_without_size_fails(width, height):
    with pytest.raises(LefError, match="has no size"):
        lef_text(drawing(width, height), PINS, "sg13g2_ioSite", "BLOCK", "bondpitch.test")


def test_lef_smallest_size_is_written():
    text = lef_text(drawing(1, 1), PINS, "sg13g2_ioSite", "BLOCK", "bondpitch.test")
    assert "SIZE 0.001 BY 0.001 ;" in text


# Liberty

def timing(capacitance=CAPACITANCE) -> CellTiming:
    return CellTiming("bp_viewtest", 28800.0, PINS, dict(capacitance))


def test_liberty_has_the_corner():
    text = library_text("bondpitch_ss", [timing()], CORNER, "bondpitch.test")
    assert text.startswith("/* bondpitch_ss, written by bondpitch.test; do not edit */")
    for line in ("nom_voltage : 1.08 ;", "nom_temperature : 125.0 ;", "operating_conditions (ss) {",
                 "voltage : 1.08 ;", "temperature : 125.0 ;", "voltage_map (vdd, 1.08) ;",
                 "voltage_map (iovdd, 3.0) ;", "default_operating_conditions : ss ;"):
        assert line in text, f"missing {line!r}"


def test_liberty_gives_every_signal_pin_a_capacitance():
    text = library_text("bondpitch_ss", [timing()], CORNER, "bondpitch.test")
    for name in SIGNALS:
        body = re.search(rf"pin \({name}\) {{(.*?)}}", text, re.DOTALL)
        assert body, f"no pin {name}"
        assert f"capacitance : {CAPACITANCE[name]:.5f} ;" in body.group(1)
    assert "related_power_pin : vdd ;" in re.search(r"pin \(en\) {(.*?)}", text, re.DOTALL).group(1)
    assert "related_power_pin : iovdd ;" in re.search(r"pin \(padp\) {(.*?)}", text, re.DOTALL).group(1)


def test_liberty_supplies_are_pg_pins():
    text = library_text("bondpitch_ss", [timing()], CORNER, "bondpitch.test")
    for name, kind in (("iovdd", "primary_power"), ("vdd", "primary_power"), ("iovss", "primary_ground"),
                       ("vss", "primary_ground")):
        assert re.search(rf"pg_pin \({name}\) {{\s*voltage_name : {name} ;\s*pg_type : {kind} ;", text)
        assert not re.search(rf"^\s+pin \({name}\)", text, re.MULTILINE)


def test_liberty_pin_without_capacitance_fails():
    capacitance = dict(CAPACITANCE)
    del capacitance["padn"]
    with pytest.raises(LibertyError, match="no measured capacitance for pin padn"):
        library_text("bondpitch_ss", [timing(capacitance)], CORNER, "bondpitch.test")


def opensta_report(tmp_path, cell: CellTiming) -> str:
    # write one cell's library, read it in OpenSTA and return its report, which must be clean
    sta = tool("sta")
    path = write_liberty(tmp_path / "bondpitch_ss.lib", "bondpitch_ss", [cell], CORNER, "bondpitch.test")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell {cell.name}\n")
    print(f"reading {path} with {sta}")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=60)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0 and "Error" not in output and "Warning" not in output
    return output


def test_liberty_parses_in_opensta(tmp_path):
    output = opensta_report(tmp_path, timing())
    assert re.search(r"padp bidirect 0\.95", output) and re.search(r"en input 0\.03", output)
    assert re.search(r"iovdd power", output) and re.search(r"vss ground", output)


def test_liberty_garbled_file_fails_in_opensta(tmp_path):
    sta = tool("sta")
    text = library_text("bondpitch_ss", [timing()], CORNER, "bondpitch.test").rstrip().removesuffix("}")
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0


# Three-state pads of the driver

def driver_timing() -> CellTiming:
    description = cell_description("bp_lvds_tx")
    functions, three_state = driver_logic("bp_lvds_tx", description)
    capacitance = {"padp": 0.19, "padn": 0.19, "c2p": 0.011, "en": 0.011, "bias": 0.087}
    return CellTiming("bp_lvds_tx", 28800.0, description["pins"], capacitance, functions=functions,
                      three_state=three_state)


def test_driver_pads_are_three_state_outputs():
    text = library_text("bondpitch_ss", [driver_timing()], CORNER, "bondpitch.test")
    padp = re.search(r"pin \(padp\) {(.*?)}", text, re.DOTALL).group(1)
    padn = re.search(r"pin \(padn\) {(.*?)}", text, re.DOTALL).group(1)
    for body in (padp, padn):
        assert "direction : output ;" in body and 'three_state : "!en" ;' in body
    assert 'function : "c2p" ;' in padp and 'function : "!c2p" ;' in padn
    for name in ("c2p", "en"):
        body = re.search(rf"pin \({name}\) {{(.*?)}}", text, re.DOTALL).group(1)
        assert "direction : input ;" in body and "function" not in body and "three_state" not in body


def test_cells_without_a_driver_model_get_no_function():
    assert driver_logic("bp_term", cell_description("bp_term")) == ({}, {})
    assert driver_logic("bp_bias", cell_description("bp_bias")) == ({}, {})


@pytest.mark.parametrize("change, words", [
    (lambda model, pins: model.update(pins=["padp"]), "must name the two pads"),
    (lambda model, pins: model.update(input="nokit"), "'nokit', which is not an input"),
    (lambda model, pins: pins["padn"].update(direction="inout"), "'padn', which is not an output"),
    (lambda model, pins: model.pop("enable"), "None, which is not an input"),
])
def test_garbled_driver_model_fails(change, words):
    description = cell_description("bp_lvds_tx")
    change(description["model"], description["pins"])
    with pytest.raises(LibertyError, match=words):
        driver_logic("bp_lvds_tx", description)


def test_driver_liberty_parses_in_opensta(tmp_path):
    output = opensta_report(tmp_path, driver_timing())
    assert re.search(r"padp tristate", output) and re.search(r"c2p input", output)


# Verilog

def cell_description(name: str) -> dict:
    with (ROOT / "cells" / name / "cell.toml").open("rb") as handle:
        return tomllib.load(handle)


def test_verilog_term_model_equals_the_committed_one():
    text = model_text("bp_term", cell_description("bp_term"), "bondpitch.build")
    assert text == (ROOT / "verilog" / "bp_term.v").read_text()


def simulate_model(tmp_path, cell: str, bench: str) -> str:
    # compile the written model with its testbench and run it
    iverilog, vvp = tool("iverilog"), tool("vvp")
    model = write_model(tmp_path / f"{cell}.v", model_text(cell, cell_description(cell), "bondpitch.test"))
    binary = tmp_path / f"{cell}.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-o", str(binary), str(model), str(CASES / f"{bench}.v")],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run([vvp, "-n", str(binary)], capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "FAIL" not in result.stdout
    assert f"{bench} done" in result.stdout
    return result.stdout


def test_verilog_model_switches_with_en(tmp_path):
    assert simulate_model(tmp_path, "bp_term", "term_model_tb").count("PASS") == 10


def test_verilog_bias_model_follows_en(tmp_path):
    assert simulate_model(tmp_path, "bp_bias", "bias_model_tb").count("PASS") == 6


def test_verilog_driver_model_follows_c2p_and_en(tmp_path):
    assert simulate_model(tmp_path, "bp_lvds_tx", "tx_model_tb").count("PASS") == 10


def test_verilog_driver_model_equals_the_committed_one():
    text = model_text("bp_lvds_tx", cell_description("bp_lvds_tx"), "bondpitch.build")
    assert text == (ROOT / "verilog" / "bp_lvds_tx.v").read_text()


@pytest.mark.parametrize("name, ports", [("bp_term", 8), ("bp_bias", 6), ("bp_lvds_tx", 9)])
def test_verilog_model_reads_in_yosys_under_synthesis(tmp_path, name, ports):
    yosys = tool("yosys")
    model = write_model(tmp_path / f"{name}.v", model_text(name, cell_description(name), "bondpitch.test"))

    # count the ports, with = because yosys treats an empty module as a box
    command = (f"read_verilog -DSYNTHESIS {model}; hierarchy -top {name}; "
               f"select -assert-count {ports} ={name}/i:* ={name}/o:*")
    result = subprocess.run([yosys, "-q", "-p", command], capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0


@pytest.mark.parametrize("case, message", [
    ("model_none.toml", r"model_none: cell.toml has no \[model\] table"),
    ("model_unknown_kind.toml", r"model_unknown_kind: \[model\] kind 'pulldown' is not one of drive, driver, switch"),
    ("model_unknown_key.toml", r"model_unknown_key: \[model\] has unknown key 'delay' for kind 'switch'"),
    ("model_missing_key.toml", r"model_missing_key: \[model\] of kind 'drive' has no key 'low'"),
    ("model_unknown_pin.toml", r"model_unknown_pin: \[model\] enable names 'nokit_en', which is not in \[pins\]"),
    ("model_input_driven.toml", r"model_input_driven: \[model\] pin names en, which must be an output, not input"),
    ("model_high_two.toml", r"model_high_two: \[model\] high must be 0 or 1, not 2"),
    ("model_low_negative.toml", r"model_low_negative: \[model\] low must be 0 or 1, not -1"),
    ("model_text_value.toml", r"model_text_value: \[model\] high must be 0 or 1, not '1'"),
    ("model_true_value.toml", r"model_true_value: \[model\] high must be 0 or 1, not True"),
    ("model_one_pin.toml", r"model_one_pin: \[model\] pins must name two different pins, not \['padp'\]"),
    ("model_three_pins.toml", r"model_three_pins: \[model\] pins must name two different pins"),
    ("model_driver_inout.toml", r"model_driver_inout: \[model\] pins names padp, which must be an output, not inout"),
    ("model_driver_same_pin.toml", r"model_driver_same_pin: \[model\] pins must name two different pins"),
    ("model_driver_no_input.toml", r"model_driver_no_input: \[model\] of kind 'driver' has no key 'input'"),
])
def test_verilog_garbled_model_fails(case, message):
    with (CASES / case).open("rb") as handle:
        description = tomllib.load(handle)
    print(f"writing the model of {case}")
    with pytest.raises(ModelError, match=message):
        model_text(case.removesuffix(".toml"), description, "bondpitch.test")


def test_verilog_drive_levels_at_their_limits():
    description = cell_description("bp_bias")
    description["model"].update(high=0, low=1)
    text = model_text("bp_bias", description, "bondpitch.test")
    assert "  assign bias = en === 1'b1 ? 1'b0 : en === 1'b0 ? 1'b1 : 1'bx;\n" in text
