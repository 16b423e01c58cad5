# Bias core start-up

import math
import re
from pathlib import Path

import pytest
from conftest import place, signoff_values
from test_bias_hand import NetlistError, micrometres, parameters

from bondpitch.bench.corners import CONFIG, read_specs, read_toml
from bondpitch.bench.run import BENCH_FIGURES, Job, corner_of, run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "bias_start.sp"
LEAST_UA = 40.0


def planted(schematic: Path, folder: Path, instance: str) -> Path:
    # Deliberate test bug, on a copy of the netlist: one device of the core is removed.
    text = schematic.read_text()
    copy_text, count = re.subn(rf"^x{instance} .*\n", "", text, flags=re.M)
    assert count == 1, f"the bp_bias schematic has no device {instance}"
    copy = folder / f"bp_bias_without_{instance}.spice"
    copy.write_text(f"* deliberate test bug: {instance} removed\n" + copy_text)
    return copy


def without_start_up(schematic: Path, folder: Path) -> Path:
    # the start-up device that charges the amplifier output, so only the zero-current state is left
    return planted(schematic, folder, "kick_out")


def starts(netlist: Path, corner: str, folder: Path) -> list[float]:
    job = Job(DECK, corner_of(corner), netlist, expect=BENCH_FIGURES["bias_start"], root=folder)
    return run(job)["iref_ua"]


def test_every_start_reaches_the_unit_current(bias_schematic, tmp_path):
    currents = starts(bias_schematic, "ss@-40", tmp_path)
    print("ss -40 C, six starts: " + ", ".join(f"{value:.2f}" for value in currents) + " uA")
    assert len(currents) == 6
    assert min(currents) >= LEAST_UA


@pytest.mark.parametrize("corner", ["tt@25", "ss@125"])
def test_core_without_start_up_stays_at_zero(bias_schematic, tmp_path, corner):
    currents = starts(without_start_up(bias_schematic, tmp_path), corner, tmp_path)
    print(f"planted copy at {corner}: " + ", ".join(f"{value:.3g}" for value in currents) + " uA")
    assert len(currents) == 6
    assert max(currents) < LEAST_UA


# Start-up on the extracted netlist

def logical_lines(lines: list[str]) -> list[tuple[int, int, str]]:
    # join continuation lines, keeping the span of each
    joined = []
    for number, line in enumerate(lines):
        if line.startswith("+") and joined:
            start, _, text = joined[-1]
            joined[-1] = (start, number + 1, text + " " + line[1:])
        else:
            joined.append((number, number + 1, line))
    return joined


def is_kick_out(text: str) -> bool:
    # an sg13_hv_pmos of 2 x 1 um from iovdd to amp, its gate on the kick mirror, drain and source either way
    tokens = text.split()
    if len(tokens) < 6 or not tokens[0].lower().startswith("x") or tokens[5] != "sg13_hv_pmos":
        return False
    drain, gate, source, body = tokens[1:5]
    if gate != "kick_mirror" or body != "iovdd" or {drain, source} != {"amp", "iovdd"}:
        return False
    sizes = parameters(tokens[6:], text)
    if "w" not in sizes or "l" not in sizes:
        raise NetlistError(f"{text}: the PMOS has no w or no l")
    return math.isclose(micrometres(sizes["w"], text), 2.0) and math.isclose(micrometres(sizes["l"], text), 1.0)


def kick_out_span(lines: list[str], where: str) -> tuple[int, int]:
    found = [(start, end) for start, end, text in logical_lines(lines) if is_kick_out(text)]
    if len(found) != 1:
        raise NetlistError(f"{where} holds {len(found)} devices with kick_out's terminals, expected one")
    return found[0]


def without_kick_out(netlist: Path, folder: Path) -> Path:
    # Deliberate test bug, on a copy of the extracted netlist: the start-up's output PMOS is removed.
    if not netlist.is_file():
        raise NetlistError(f"the netlist {netlist} is missing")
    lines = netlist.read_text().splitlines()
    start, end = kick_out_span(lines, netlist.name)
    print(f"removing {lines[start].split()[0]} from a copy of {netlist.name}")
    copy = folder / f"{netlist.stem}_without_kick_out.spice"
    copy.write_text("\n".join(["* deliberate test bug: kick_out removed"] + lines[:start] + lines[end:]) + "\n")
    return copy


@pytest.mark.parametrize("case, name", [("kick_out_source_first.spice", "X12"),
                                        ("kick_out_drain_first.spice", "X13")])
def test_kick_out_found_by_its_terminals(case, name):
    lines = (CASES / case).read_text().splitlines()
    start, end = kick_out_span(lines, case)
    print(f"{case}: {lines[start]}")
    assert lines[start].split()[0] == name and end == start + 1


@pytest.mark.parametrize("case, count", [("kick_out_none.spice", 0), ("kick_out_two.spice", 2)])
def test_kick_out_not_single_fails(case, count):
    with pytest.raises(NetlistError, match=f"{case} holds {count} devices with kick_out's terminals"):
        kick_out_span((CASES / case).read_text().splitlines(), case)


def test_kick_out_copy_drops_only_its_lines(tmp_path):
    copy = without_kick_out(CASES / "kick_out_continued.spice", tmp_path)
    text = copy.read_text()
    print(text)
    assert "kick_mirror amp" not in text and "+ w=2u" not in text
    assert "X11 kick_mirror kick_mirror iovdd iovdd" in text and "X14 " in text


def test_kick_out_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="nokit.spice is missing"):
        without_kick_out(CASES / "nokit.spice", tmp_path)


def test_terminals_find_the_named_kick_out(bias_schematic):
    lines = bias_schematic.read_text().splitlines()
    start, _ = kick_out_span(lines, bias_schematic.name)
    assert lines[start].startswith("xkick_out ")


# The stuck-core copy runs at a point of signoff's bias_start row, where signoff's own run of the
# unplanted netlist stands as the control, so that netlist is not simulated again here.
SIGNED_CORNER, SIGNED_WHERE = "tt@125", "tt temp=125"


def test_signed_point_is_a_point_of_the_bias_start_row():
    corner = corner_of(SIGNED_CORNER)
    assert place(SIGNED_WHERE) == (corner.name, (("temp", corner.temp),))
    assert corner == corner_of("tt").at_temp(125)
    row = [spec for spec in read_specs(read_toml(CONFIG)) if spec["name"] == "bias_start"]
    assert len(row) == 1 and corner.temp in row[0]["at"]["temp"]


def test_extracted_core_without_start_up_stays_at_zero(bias_extracted, tmp_path):
    signed = signoff_values("bias_start", SIGNED_WHERE)
    assert len(signed) == 6, f"signoff's values hold {len(signed)} bias_start values at {SIGNED_WHERE}"
    assert min(signed) >= LEAST_UA, "the unplanted netlist does not start here, so the planted copy would say nothing"
    currents = starts(without_kick_out(bias_extracted, tmp_path), SIGNED_CORNER, tmp_path)
    print(f"planted extracted copy at {SIGNED_CORNER}: " + ", ".join(f"{value:.3g}" for value in currents) + " uA")
    assert len(currents) == 6
    assert max(currents) < LEAST_UA


# Loop recovery after a charge step on the amplifier output

STEP = ROOT / "benches" / "bias_step.sp"
LARGEST_DIP_PCT = 1.0


def without_compensation(schematic: Path, folder: Path) -> Path:
    return planted(schematic, folder, "compensate")


def recovery(netlist: Path, corner: str, folder: Path) -> dict:
    job = Job(STEP, corner_of(corner), netlist, expect=BENCH_FIGURES["bias_step"], root=folder)
    figures = run(job)
    return {name: values[0] for name, values in figures.items()}


@pytest.mark.parametrize("corner", ["ss@-40", "ff@125"])
def test_loop_recovers_without_a_dip(bias_schematic, tmp_path, corner):
    figures = recovery(bias_schematic, corner, tmp_path)
    print(f"{corner}: step {figures['step_pct']:.1f} %, dip {figures['dip_pct']:.3f} %")
    assert figures["step_pct"] > 5, "the step did not move the loop, so the dip says nothing"
    assert figures["dip_pct"] < LARGEST_DIP_PCT


def test_loop_without_compensation_dips(bias_schematic, tmp_path):
    figures = recovery(without_compensation(bias_schematic, tmp_path), "ff@125", tmp_path)
    print(f"planted copy at ff 125 C: step {figures['step_pct']:.1f} %, dip {figures['dip_pct']:.2f} %")
    assert figures["dip_pct"] > LARGEST_DIP_PCT
