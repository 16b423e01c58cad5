# Bias core start time

import math
from pathlib import Path

import numpy as np
import pytest

from bondpitch.bench.run import BENCH_FIGURES, BenchError, Job, corner_of, parse, run
from test_bias_start import without_start_up

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias_start.sp"
CASES = Path(__file__).parent / "cases"
STAND_IN = CASES / "bp_bias_standin.spice"
POINT = "tt@27"
VDDIO = 3.3
NEVER_US = 1e9
FLOOR_UA = 10.0
READ_AFTER_S = 10e-6
STIMULI = ["v(iovdd)", "v(en)", "v(vdd)"]
COLUMNS = ["time", *STIMULI, "i(vdrain)"]

# Python interpolates the same samples as the deck's measure, so only the printed digits part the two.
WAVEFORM_BAND_US = 0.002
# The slow start's second run has a breakpoint every 400 ns around the start, which places the stand-in's
# turn-on and lag to a few tens of ns.
HAND_BAND_US = 0.05


def bench_figures(netlist: Path, folder: Path, deck: Path = DECK) -> dict:
    job = Job(deck, corner_of(POINT), netlist, {"vddio": VDDIO}, BENCH_FIGURES["bias_start"], folder)
    return run(job)


# Second measurement from written waveforms

def with_waveforms(folder: Path) -> Path:
    # copy the bench and write the stimuli and the unit current after every transient
    lines = DECK.read_text().splitlines()
    copy = []
    count = 0
    for line in lines:
        copy.append(line)
        if line == ".control":
            copy += ["set wr_singlescale", "set wr_vecnames"]
        if line.lstrip().startswith("tran "):
            count += 1
            copy.append(f"wrdata start_{count}.txt " + " ".join(COLUMNS[1:]))
    assert count == 6, f"{DECK.name} holds {count} transients, expected 6"
    path = folder / "bias_start_waveforms.sp"
    path.write_text("\n".join(copy) + "\n")
    return path


def read_waveform(path: Path) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != COLUMNS:
        raise ValueError(f"{path} does not begin with the columns {' '.join(COLUMNS)}")

    # read every sample
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise ValueError(f"{path}:{number} has {len(words)} values, expected {len(COLUMNS)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number} holds a value that is not a number") from None
    table = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path} holds no rising run of finite samples")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def edge_end(wave: dict[str, np.ndarray]) -> float:
    # take the last stimulus to reach its final level
    time = wave["time"]
    ends = []
    for name in STIMULI:
        values = wave[name]
        if values[-1] - values[0] > 0.5:
            ends.append(time[np.argmax(values >= values[-1] - 1e-6)])
    if not ends:
        raise ValueError("no stimulus rises in this start")
    return max(ends)


def start_from_waveform(wave: dict[str, np.ndarray]) -> tuple[float, float, float]:
    time = wave["time"]
    unit = -wave["i(vdrain)"]
    event = edge_end(wave)
    read = event + READ_AFTER_S
    if read > time[-1] * (1 + 1e-9):
        raise ValueError(f"the waveform ends at {time[-1]:g} s, before its read point {read:g} s")

    # find the first sample at 90 % of the read current and interpolate back
    final = float(np.interp(read, time, unit))
    limit = 0.9 * final
    over = unit >= limit
    if not over.any():
        raise ValueError("the unit current never reaches 90 % of its read value")
    index = int(np.argmax(over))
    if index == 0:
        raise ValueError("the unit current is at 90 % of its read value from the first sample")
    before, after = index - 1, index
    crossing = time[before] + (limit - unit[before]) * (time[after] - time[before]) / (unit[after] - unit[before])
    return event * 1e6, (crossing - event) * 1e6, final * 1e6


def test_start_times_match_the_written_waveforms(bias_schematic, tmp_path):
    deck = with_waveforms(tmp_path)
    figures = bench_figures(bias_schematic, tmp_path, deck)
    folder = Job(deck, corner_of(POINT), bias_schematic, {"vddio": VDDIO}, root=tmp_path).folder
    for number, (printed, current) in enumerate(zip(figures["start_us"], figures["iref_ua"]), start=1):
        event_us, start_us, final_ua = start_from_waveform(read_waveform(folder / f"start_{number}.txt"))
        print(f"start {number}: edge ends at {event_us:.3f} us, bench {printed:.4f} us, "
              f"waveform {start_us:.4f} us, {final_ua:.2f} uA")
        assert abs(current - final_ua) < 0.01
        assert abs(printed - start_us) < WAVEFORM_BAND_US


def test_core_without_start_up_has_no_start_time(bias_schematic, tmp_path):
    figures = bench_figures(without_start_up(bias_schematic, tmp_path), tmp_path)
    print(f"planted copy at {POINT}: " + ", ".join(f"{value:g}" for value in figures["start_us"]) + " us")
    assert max(figures["iref_ua"]) < FLOOR_UA
    assert figures["start_us"] == [NEVER_US] * 6


# Stand-in with a known start

def stand_in(folder: Path, feed: str) -> Path:
    text = STAND_IN.read_text()
    assert text.count("feed=50u") == 1
    path = folder / f"bp_bias_standin_{feed}.spice"
    path.write_text(text.replace("feed=50u", f"feed={feed}"))
    return path


def hand_starts() -> list[float]:
    # Each start's feed turns on where its last stimulus passes the stand-in's threshold, and the
    # lag of 1 us reaches 90 % ln 10 us later. Times are in us from the end of each edge.
    def passing(begin, end, level, threshold):
        return begin + (end - begin) * threshold / level

    vdd = corner_of(POINT).vdd
    turn_on = [
        (passing(1, 1.01, VDDIO, 2.95), 1.01),
        (passing(1, 2, VDDIO, 2.95), 2),
        (passing(1, 1001, VDDIO, 2.95), 1001),
        (passing(5, 5.01, vdd, 0.6), 5.01),
        (passing(5, 5.01, vdd, 0.6), 5.01),
        (passing(5, 6, vdd, 1.1), 6),
    ]
    return [ready + math.log(10) - end for ready, end in turn_on]


def test_stand_in_start_matches_the_hand_figure(tmp_path):
    figures = bench_figures(STAND_IN, tmp_path)
    for number, (printed, hand) in enumerate(zip(figures["start_us"], hand_starts()), start=1):
        print(f"stand-in start {number}: bench {printed:.4f} us, hand {hand:.4f} us")
        assert abs(printed - hand) < HAND_BAND_US


@pytest.mark.parametrize("feed, started", [("10u", True), ("9.6u", False)])
def test_stand_in_just_past_the_floor(tmp_path, feed, started):
    figures = bench_figures(stand_in(tmp_path, feed), tmp_path)
    print(f"stand-in fed {feed}A: {min(figures['iref_ua']):.3f} to {max(figures['iref_ua']):.3f} uA, "
          + ", ".join(f"{value:g}" for value in figures["start_us"]) + " us")
    for current in figures["iref_ua"]:
        assert 0 < (current - FLOOR_UA if started else FLOOR_UA - current) < 0.3
    if started:
        for printed, hand in zip(figures["start_us"], hand_starts()):
            assert abs(printed - hand) < HAND_BAND_US
    else:
        assert figures["start_us"] == [NEVER_US] * 6


# Missing and garbled inputs

def test_output_one_start_time_short_fails():
    text = "iref_ua = 50.1\nstart_us = 0.3\n" * 5 + "iref_ua = 50.1\n"
    with pytest.raises(BenchError, match="start_us has 5 values, expected 6"):
        parse(text, BENCH_FIGURES["bias_start"])


def test_output_garbled_start_time_fails():
    text = "iref_ua = 50.1\nstart_us = \n" * 6
    with pytest.raises(BenchError, match="garbled"):
        parse(text, BENCH_FIGURES["bias_start"])


def test_failed_crossing_fails():
    text = "iref_ua = 50.1\nError: measure  reach_fast  when(WHEN) : out of interval\n"
    with pytest.raises(BenchError, match="ngspice reported"):
        parse(text, BENCH_FIGURES["bias_start"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError, match="is missing"):
        read_waveform(tmp_path / "start_1.txt")


@pytest.mark.parametrize("case, message", [
    ("bias_start_garbled.txt", "not a number"),
    ("bias_start_short_row.txt", "4 values, expected 5"),
    ("bp_bias_standin.spice", "does not begin with the columns"),
])
def test_garbled_waveform_fails(case, message):
    with pytest.raises(ValueError, match=message):
        read_waveform(CASES / case)


def test_waveform_that_stops_short_fails():
    time = np.linspace(0, 5e-6, 11)
    wave = {"time": time, "v(iovdd)": np.minimum(time / 1e-6, 1) * VDDIO, "v(en)": np.full(11, 1.2),
            "v(vdd)": np.full(11, 1.2), "i(vdrain)": -50e-6 * (time > 2e-6)}
    with pytest.raises(ValueError, match="before its read point"):
        start_from_waveform(wave)
