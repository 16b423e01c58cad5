# Bias core start-up

import re
from pathlib import Path

import pytest

from bondpitch.bench.run import BENCH_FIGURES, Job, corner_of, run

ROOT = Path(__file__).resolve().parents[1]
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
