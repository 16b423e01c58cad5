# Datasheet writer

import argparse
import csv
import datetime
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bondpitch.bench import corners as corner_runs
from bondpitch.bench import run as bench

ROOT = bench.ROOT
SIGNOFF_VALUES = ROOT / "build" / "signoff" / "bondpitch" / "spec" / "values.csv"
CORNER_VALUES = ROOT / "build" / "corners" / "values.csv"
TARGET = ROOT / "doc" / "datasheet.md"
SIGNOFF_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SUPPLIES = ("iovdd", "vdd")
NETLISTS = ("layout", "schematic")


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    run: str
    netlist: str = "layout"


@dataclass(frozen=True)
class Spec:
    name: str
    cell: str
    about: str
    unit: str
    low: float | None
    high: float | None


def read_values(path: Path, columns: list[str], run: str | None = None) -> list[Value]:
    # read a values table, naming the run from its own column when it has one
    if not path.is_file():
        raise DatasheetError(f"{path} is missing (make corners writes it)")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != columns:
        raise DatasheetError(f"{path}:1 has columns {lines[0] if lines else 'none'}, expected {columns}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}:{number} has {len(fields)} fields, expected {len(columns)}")
        record = dict(zip(columns, fields))
        try:
            value = float(record["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number} has value {record['value']!r}, not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number} has value {record['value']}, not finite")
        if not record["row"] or not record["where"]:
            raise DatasheetError(f"{path}:{number} has no row or no corner")
        name = record.get("run", run)
        if not name:
            raise DatasheetError(f"{path}:{number} names no run")
        netlist = record.get("netlist", "layout")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number} has netlist {netlist!r}, not one of {', '.join(NETLISTS)}")
        values.append(Value(record["row"], record["where"], value, record["unit"], name, netlist))
    return values


def read_signoff(path: Path) -> list[Value]:
    # name signoff's run by the time its table was written, since the table has no run column
    if not path.is_file():
        raise DatasheetError(f"{path} is missing (signoff run signoff/bondpitch.toml writes it)")
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return read_values(path, SIGNOFF_COLUMNS, f"signoff run {stamp:%Y-%m-%d %H:%M} UTC")


def read_specs(config_path: Path = corner_runs.CONFIG) -> dict[str, Spec]:
    specs = {}
    for table in corner_runs.read_specs(corner_runs.read_toml(config_path), config_path):
        low, high = table.get("min"), table.get("max")
        if low is None and high is None:
            raise DatasheetError(f"row {table['name']} has neither min nor max")
        for limit in (low, high):
            if limit is not None and (isinstance(limit, bool) or not isinstance(limit, (int, float))):
                raise DatasheetError(f"row {table['name']} has a limit {limit!r} that is not a number")
        specs[table["name"]] = Spec(
            table["name"], table.get("cell", ""), table.get("about", ""), table.get("unit", ""), low, high
        )
    return specs


def check_rows(values: list[Value], specs: dict[str, Spec]) -> None:
    for value in values:
        spec = specs.get(value.row)
        if spec is None:
            raise DatasheetError(f"row {value.row} ({value.run}, {value.where}) is not in the specification")
        if value.unit != spec.unit:
            raise DatasheetError(f"row {value.row} is given in {value.unit!r}, the specification says {spec.unit!r}")


def greatest(values: list[Value]) -> Value:
    # keep the first of equal values
    best = values[0]
    for value in values[1:]:
        if value.value > best.value:
            best = value
    return best


def least(values: list[Value]) -> Value:
    best = values[0]
    for value in values[1:]:
        if value.value < best.value:
            best = value
    return best


def worst(spec: Spec, values: list[Value]) -> list[tuple[str, Value | None]]:
    # pick the least for a min, the greatest for a max, and both for a range
    found = [value for value in values if value.row == spec.name]
    picks = []
    if spec.low is not None:
        picks.append(("least", least(found) if found else None))
    if spec.high is not None:
        picks.append(("greatest", greatest(found) if found else None))
    return picks


def number(value: float) -> str:
    return f"{value:.4g}"


def limit_text(spec: Spec) -> str:
    if spec.low is not None and spec.high is not None:
        return f"{number(spec.low)} to {number(spec.high)}"
    if spec.high is not None:
        return f"at most {number(spec.high)}"
    return f"at least {number(spec.low)}"


def met(spec: Spec, value: float) -> str:
    # say whether a value lies inside the row's limits
    low = spec.low is None or value >= spec.low
    high = spec.high is None or value <= spec.high
    return "yes" if low and high else "no"


def figure_lines(spec: Spec, values: list[Value]) -> list[str]:
    lines = []
    picks = worst(spec, values)
    for sense, pick in picks:
        name = f"{spec.name} ({sense})" if len(picks) > 1 else spec.name
        if pick is None:
            lines.append(f"| {name} | {spec.about} | {limit_text(spec)} | not measured | {spec.unit} | no | | |")
        else:
            lines.append(
                f"| {name} | {spec.about} | {limit_text(spec)} | {number(pick.value)} | {spec.unit} "
                f"| {met(spec, pick.value)} | {pick.where} | {pick.run} |"
            )
    return lines


def standby_rows(cell: str, specs: dict[str, Spec]) -> dict[str, Spec]:
    # find the standby row of each supply by its name
    found = {}
    for supply in SUPPLIES:
        rows = [spec for spec in specs.values() if spec.cell == cell and spec.name.endswith(f"_standby_{supply}")]
        if len(rows) != 1:
            raise DatasheetError(f"{cell} has {len(rows)} standby rows for {supply}, expected one")
        if rows[0].high is None:
            raise DatasheetError(f"row {rows[0].name} has no max, so its worst standby is not defined")
        found[supply] = rows[0]
    return found


def corner_table(locked: dict[str, bench.Corner]) -> list[str]:
    lines = [
        "| Corner | Process | vdd (V) | iovdd (V) | Temperature (°C) | res | cap | Run by |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in locked.values():
        lines.append(
            f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.vddio:g} | {corner.temp:g} "
            f"| {corner.res} | {corner.cap} | signoff |"
        )
    for corner in bench.extra_corners(True, locked):
        lines.append(
            f"| {corner.name} temp={corner.temp:g} | {corner.process} | {corner.vdd:g} | {corner.vddio:g} "
            f"| {corner.temp:g} | {corner.res} | {corner.cap} | make corners |"
        )
    return lines


def extraction(cell: str, config: dict) -> str:
    # name the netlist that the cell's figures were simulated on
    entries = [entry for entry in config.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1:
        raise DatasheetError(f"the sign-off configuration has {len(entries)} [[cell]] entries named {cell}")
    setting = entries[0].get("parasitics", config.get("library", {}).get("parasitics", "c"))
    kinds = {"rc": "with wire resistance", "c": "with capacitance only"}
    if setting not in kinds:
        raise DatasheetError(f"{cell} has parasitics = {setting!r}, which is neither rc nor c")
    return f"The figures of `{cell}` are simulated on its layout extracted {kinds[setting]}."


def usage_notes(cell: str, root: Path = ROOT) -> list[str]:
    # read the rules of use from the cell description
    path = root / "cells" / cell / "cell.toml"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        with path.open("rb") as handle:
            description = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    notes = description.get("datasheet", {}).get("notes", [])
    if not isinstance(notes, list) or not all(isinstance(note, str) and note.strip() for note in notes):
        raise DatasheetError(f"{path}: datasheet.notes must be a list of sentences")
    return notes


def render(cells: list[str], specs: dict[str, Spec], values: list[Value], command: str,
           config: dict | None = None) -> str:
    lines = [
        f"<!-- Generated by {command} from signoff's spec/values.csv and build/corners/values.csv. "
        "Edit the generator, not this file. -->",
        "",
        "# bondpitch datasheet",
        "",
        "Every figure in this datasheet is simulated on the extracted layout of the cell. "
        "You get the worst value over every corner that was run, with the run and the corner where it occurred. "
        "The worst value of a figure with a maximum is its greatest, and that of a figure with a minimum is its least. "
        "A figure with both limits is given as its least and its greatest value.",
        "",
        "The sign-off corners are run by `signoff run signoff/bondpitch.toml`, and `make corners` adds the others. "
        "A corner written as tt or ss with no temperature is at its own temperature in the table below. "
        "Rows that are swept over temperature are also run at 125 °C on tt and ss by `make corners`.",
        "",
        "## Corners",
        "",
    ]
    lines += corner_table(bench.read_corners())

    # state layout figures only, and only of the cells asked for
    wanted = {spec.name for spec in specs.values() if spec.cell in cells}
    values = [value for value in values if value.netlist == "layout" and value.row in wanted]

    for cell in cells:
        rows = [spec for spec in specs.values() if spec.cell == cell]
        if not rows:
            raise DatasheetError(f"the specification has no row for {cell}")

        # list every figure of the cell
        lines += ["", f"## {cell}", ""]
        if config is not None:
            lines += [extraction(cell, config), ""]
        notes = usage_notes(cell)
        if notes:
            lines += [f"- {note}" for note in notes] + [""]
        lines += [
            "| Row | Figure | Limit | Worst | Unit | Met | Corner | Run |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for spec in rows:
            lines += figure_lines(spec, values)

        # state the worst standby current of each supply
        lines += [
            "",
            f"### Standby current of {cell}",
            "",
            "| Supply | Worst | Limit | Unit | Met | Corner | Run |",
            "|---|---|---|---|---|---|---|",
        ]
        for supply, spec in standby_rows(cell, specs).items():
            found = [value for value in values if value.row == spec.name]
            if found:
                pick = greatest(found)
                lines.append(
                    f"| {supply} | {number(pick.value)} | {limit_text(spec)} | {spec.unit} | {met(spec, pick.value)} "
                    f"| {pick.where} | {pick.run} |"
                )
            else:
                lines.append(f"| {supply} | not measured | {limit_text(spec)} | {spec.unit} | no | | |")

    # count the values of each run
    lines += ["", "## Runs", "", "| Run | Values |", "|---|---|"]
    for run in dict.fromkeys(value.run for value in values):
        lines.append(f"| {run} | {sum(1 for value in values if value.run == run)} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bondpitch.views.datasheet")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF_VALUES)
    parser.add_argument("--corners", type=Path, default=CORNER_VALUES)
    parser.add_argument("--out", type=Path, default=TARGET)
    args = parser.parse_args(argv)
    command = f"make datasheet (python -m bondpitch.views.datasheet {' '.join(args.cells)})"

    try:
        specs = read_specs()
        print(f"reading {args.signoff}", flush=True)
        values = read_signoff(args.signoff)
        print(f"reading {args.corners}", flush=True)
        values += read_values(args.corners, corner_runs.COLUMNS)
        check_rows(values, specs)
        text = render(args.cells, specs, values, command, corner_runs.read_toml(corner_runs.CONFIG))
    except (DatasheetError, corner_runs.CornersError, bench.BenchError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    partial = args.out.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(args.out)
    print(f"wrote {args.out} for {', '.join(args.cells)} from {len(values)} values")
    return 0


if __name__ == "__main__":
    sys.exit(main())
