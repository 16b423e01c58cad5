# Termination hand calculation

import re
from pathlib import Path

import pytest

from bondpitch.bench import run as bench

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# The hand figure leaves out the r3_cmc width offset and the field and self-heating terms of
# rppd, each well under 0.1 % here. A 2 % band holds those and still fails a factor of 2 in
# either the resistors or the gate.
TOLERANCE = 0.02


def kit_models() -> Path:
    return bench.kit_root() / "libs.tech/ngspice/models"


def section(text: str, name: str) -> str:
    match = re.search(rf"^\.LIB\s+{name}\s*$(.*?)^\.ENDL\s+{name}", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise AssertionError(f"the kit's corner file has no section {name}")
    return match.group(1)


def number(text: str, pattern: str, what: str) -> float:
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise AssertionError(f"the kit's model file does not give {what}")
    return float(match.group(1))


def rppd_constants(corner: str = "res_typ") -> dict:
    models = kit_models()
    typical = section((models / "cornerRES.lib").read_text(), corner)
    body = (models / "resistors_mod.lib").read_text()
    match = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", body, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise AssertionError("the kit's resistors_mod.lib has no rppd subcircuit")
    rppd = match.group(1)
    return {
        "sheet": number(typical, r"^\s*\.param\s+rsh_rppd\s*=\s*([\d.eE+-]+)", "rsh_rppd"),
        "head": number(rppd, r"rzspec\s*=\s*([\d.eE+-]+)", "rzspec"),
        "width_offset": number(rppd, r"weff\s*=\s*w\s*\+\s*([\d.eE+-]+)", "the weff offset"),
    }


def resistor_ohm(width_um: float, length_um: float, constants: dict) -> float:
    width = width_um * 1e-6
    body = constants["sheet"] * length_um * 1e-6 / (width + constants["width_offset"])
    return body + 2 * constants["head"] / width


def agrees(simulated: float, hand: float) -> bool:
    return abs(simulated / hand - 1) <= TOLERANCE


def test_resistor_formula_on_round_numbers():
    constants = {"sheet": 100.0, "head": 10e-6, "width_offset": 0.0}
    assert resistor_ohm(10.0, 3.0, constants) == pytest.approx(32.0)


def test_agreement_band_edges_and_factor_of_two():
    assert agrees(100 * (1 + 0.99 * TOLERANCE), 100)
    assert not agrees(100 * (1 + 1.01 * TOLERANCE), 100)
    assert not agrees(100 * (1 - 1.01 * TOLERANCE), 100)
    assert not agrees(200, 100)
    assert not agrees(50, 100)


def test_missing_model_constant_fails():
    with pytest.raises(AssertionError, match="rzspec"):
        number("rsh=1", r"rzspec\s*=\s*([\d.eE+-]+)", "rzspec")
    with pytest.raises(AssertionError, match="no section res_nokit"):
        section(".LIB res_typ\n.ENDL res_typ\n", "res_nokit")


def cell_lines(netlist: Path, prefix: str) -> list[str]:
    text = netlist.read_text()
    body = text[text.index(".subckt bp_term ") :]
    return [line for line in body.splitlines() if line.startswith(prefix)]


def test_term_r_matches_hand_calculation(term_schematic, tmp_path):
    netlist = term_schematic
    constants = rppd_constants()
    resistors = cell_lines(netlist, "xr_")
    assert len(resistors) == 2, "bp_term should hold two rppd resistors"
    sizes = [re.search(r"\bw=([\d.]+)u l=([\d.]+)u m=(\d+)", line).groups() for line in resistors]
    resistance = sum(resistor_ohm(float(width), float(length), constants) / int(segments)
                     for width, length, segments in sizes)

    # Measure the gate alone at the same common mode
    gate = cell_lines(netlist, "xgate_")
    assert len(gate) == 3, "the transmission gate should be one NMOS and two PMOS"
    gate_cell = tmp_path / "gate.spice"
    gate_cell.write_text(".subckt bp_term_gate side_p side_n en_h pgate iovss\n" + "\n".join(gate) + "\n.ends\n")
    corner = bench.CORNERS["tt"]
    print("measuring the gate alone at tt, vcm 1.2 V")
    gate_run = bench.run(bench.Job(CASES / "term_gate_on.sp", corner, gate_cell, {"vcm": 1.2}, {"ron_ohm": 1}, tmp_path))
    on_resistance = gate_run["ron_ohm"][0]
    hand = resistance + on_resistance

    print("running term_dc at tt, vcm 1.2 V")
    cell_run = bench.run(
        bench.Job(ROOT / "benches/term_dc.sp", corner, netlist, {"vcm": 1.2}, {"r_ohm": 1}, tmp_path)
    )
    simulated = cell_run["r_ohm"][0]
    print(f"hand {hand:.2f} ohm (rppd {resistance:.2f}, gate {on_resistance:.2f}), bench {simulated:.2f} ohm")
    assert agrees(simulated, hand)
