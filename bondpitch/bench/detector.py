# Vdd-present detector and enable delay over corners

import argparse
import sys
from pathlib import Path

from bondpitch.bench.run import Job, corner_of, run_many

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).parent / "decks"
CORNERS = ["tt@25", "ss@125", "ss@-40", "ff@125", "ff@-40", "sf@-40", "sf@125", "fs@125", "fs@-40"]
TRIP = {"rise_trip_v": 1, "fall_trip_v": 1, "armed_ua": 1}
DELAY = {"on_ns": 1, "off_ns": 1, "pgate_on_ns": 1, "pgate_off_ns": 1}


def jobs(schematic: Path, extracted: Path, corners: list[str]) -> list[Job]:
    root = ROOT / "build" / "detector"
    listed = []
    for name in corners:
        corner = corner_of(name)

        # the trip runs in the schematic of the cell, the delay on the layout
        listed.append(Job(DECKS / "vdd_ok_trip.sp", corner, schematic, expect=TRIP, root=root))
        listed.append(Job(DECKS / "enable_delay.sp", corner, extracted, expect=DELAY, root=root))
    return listed


def table(corners: list[str], results: list[dict]) -> str:
    lines = ["| corner | rising trip (V) | falling trip (V) | armed pull-up (µA) | en to en_h on (ns) | off (ns) "
             "| en to pgate on (ns) | off (ns) |",
             "|---|---|---|---|---|---|---|---|"]
    for index, name in enumerate(corners):
        trip, delay = results[2 * index], results[2 * index + 1]
        lines.append(f"| {name.replace('@', ' ')} °C | {trip['rise_trip_v'][0]:.3f} | {trip['fall_trip_v'][0]:.3f} "
                     f"| {trip['armed_ua'][0]:.2f} | {delay['on_ns'][0]:.1f} | {delay['off_ns'][0]:.1f} "
                     f"| {delay['pgate_on_ns'][0]:.1f} | {delay['pgate_off_ns'][0]:.1f} |")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bondpitch.bench.detector")
    parser.add_argument("--corner", action="append", help="corner@temp, default: nine corners")
    options = parser.parse_args(argv)
    corners = options.corner or CORNERS

    schematic = ROOT / "build" / "bp_term" / "bp_term.spice"
    extracted = ROOT / "build" / "extracted" / "bp_term.spice"
    for path in (schematic, extracted):
        if not path.is_file():
            sys.exit(f"detector: {path} is missing; run make extract first")
    print(f"detector: {len(corners)} corners, trip on the schematic, delay on {extracted.relative_to(ROOT)}")
    print(table(corners, run_many(jobs(schematic, extracted, corners))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
