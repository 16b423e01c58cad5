# Liberty characterisation

import argparse
import sys
import tomllib
from pathlib import Path

from bondpitch.bench.run import BenchError, Corner, Job, read_corners, run_many
from bondpitch.views.liberty import CellTiming, Corner as LibertyCorner, LibertyError, driver_logic, write_liberty

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "bondpitch.limits.toml"
DECKS = Path(__file__).parent / "decks"
GENERATOR = "bondpitch.bench.characterise"
LIBRARY = "bondpitch"


class CharacteriseError(RuntimeError):
    pass


def spec_corners(path: Path = LIMITS) -> list[Corner]:
    # take the sign-off corners from the specification
    try:
        return list(read_corners(path).values())
    except BenchError as error:
        raise CharacteriseError(str(error)) from None


def read_cell(name: str) -> dict:
    path = ROOT / "cells" / name / "cell.toml"
    with path.open("rb") as handle:
        return tomllib.load(handle)


def signal_pins(description: dict) -> list[str]:
    return [name for name, pin in description["pins"].items() if pin["use"] not in ("power", "ground")]


def capacitances(name: str, netlist: Path, corners: list[Corner], kind: str = "extracted") -> dict[str, dict[str, float]]:
    if not netlist.is_file():
        made_by = "signoff extract" if kind == "extracted" else "make library"
        raise CharacteriseError(f"no {kind} netlist {netlist}; run {made_by} first")
    pins = signal_pins(read_cell(name))
    expect = {f"{pin}_pf": 1 for pin in pins}
    deck = DECKS / f"pin_cap_{name}.sp"
    if not deck.is_file():
        raise CharacteriseError(f"no pin capacitance deck {deck.name} for {name}")
    jobs = [Job(deck, corner, netlist, expect=expect, root=ROOT / "build" / "characterise" / name) for corner in corners]
    results = run_many(jobs)
    table = {}
    for corner, figures in zip(corners, results):
        values = {pin: figures[f"{pin}_pf"][0] for pin in pins}
        for pin, value in values.items():
            if not 0 < value < 100:
                raise CharacteriseError(f"{name} pin {pin} at {corner.name}: capacitance {value} pF is not plausible")
        table[corner.name] = values
    return table


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bondpitch.bench.characterise")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--schematic", action="append", default=[], metavar="CELL",
                        help="a cell without layout, characterised on its schematic netlist")
    options = parser.parse_args(argv)
    if not options.cells and not options.schematic:
        parser.error("name at least one cell")

    corners = spec_corners()
    timings = {corner.name: [] for corner in corners}
    alone = {name: {corner.name: [] for corner in corners} for name in options.schematic}
    listed = [(name, "extracted") for name in options.cells] + [(name, "schematic") for name in options.schematic]
    for name, kind in listed:
        print(f"characterise: {name} pin capacitance at {', '.join(c.name for c in corners)} on its {kind} netlist")
        description = read_cell(name)
        if kind == "extracted":
            netlist = ROOT / "build" / "extracted" / f"{name}.spice"
        else:
            netlist = ROOT / "build" / name / f"{name}.spice"
        table = capacitances(name, netlist, corners, kind)
        try:
            functions, three_state = driver_logic(name, description)
        except LibertyError as error:
            print(f"FAIL: {error}", file=sys.stderr)
            return 1
        area = description["pitches"] * 80.0 * 180.0
        for corner in corners:
            timing = CellTiming(name, area, description["pins"], table[corner.name], functions=functions,
                                three_state=three_state)
            (alone[name] if kind == "schematic" else timings)[corner.name].append(timing)

    # write one library per corner, and one per corner for each cell without layout
    # A cell that the sign-off's library does not hold must stay out of its Liberty, which lists only its cells.
    sets = [(LIBRARY, timings)] + [(name, found) for name, found in alone.items()]
    for prefix, found in sets:
        if prefix == LIBRARY and not options.cells:
            continue
        for corner in corners:
            library = f"{prefix}_{corner.name}"
            target = ROOT / "build" / "lib" / f"{library}.lib"
            write_liberty(target, library, found[corner.name],
                          LibertyCorner(corner.name, corner.process, corner.vdd, corner.vddio, corner.temp), GENERATOR)
            print(f"characterise: wrote {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
