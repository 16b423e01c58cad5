# Datasheet writer

import argparse
import csv
import datetime
import math
import re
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
KIT_IO = Path("libs.ref/sg13g2_io")
POWER_UNITS = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}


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


def figure_lines(spec: Spec, values: list[Value], note: str | None = None) -> list[str]:
    # a row's note follows its worst figure, or stands for it where the row was not measured
    lines = []
    picks = worst(spec, values)
    for sense, pick in picks:
        name = f"{spec.name} ({sense})" if len(picks) > 1 else spec.name
        if pick is None:
            figure = f"not measured. {note}" if note else "not measured"
            lines.append(f"| {name} | {spec.about} | {limit_text(spec)} | {figure} | {spec.unit} | no | | |")
        else:
            figure = f"{number(pick.value)}. {note}" if note else number(pick.value)
            lines.append(
                f"| {name} | {spec.about} | {limit_text(spec)} | {figure} | {spec.unit} "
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


def cell_datasheet(cell: str, root: Path = ROOT) -> dict:
    # read the [datasheet] table of the cell description
    path = root / "cells" / cell / "cell.toml"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle).get("datasheet", {})
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(table, dict):
        raise DatasheetError(f"{path}: datasheet must be a table")
    return table


def row_list(table: dict, key: str, specs: dict[str, Spec], cell: str) -> list[str]:
    rows = table.get(key, [])
    if not isinstance(rows, list) or not all(isinstance(row, str) for row in rows):
        raise DatasheetError(f"{cell}: datasheet.{key} must be a list of row names")
    for row in rows:
        if row not in specs or specs[row].cell != cell:
            raise DatasheetError(f"{cell}: datasheet.{key} names {row}, which is no row of {cell}")
    return rows


def row_notes(table: dict, specs: dict[str, Spec], cell: str) -> dict[str, str]:
    # read the sentences that stand beside rows of the cell
    notes = table.get("row_notes", {})
    if not isinstance(notes, dict):
        raise DatasheetError(f"{cell}: datasheet.row_notes must be a table of row names and sentences")
    for row, note in notes.items():
        if row not in specs or specs[row].cell != cell:
            raise DatasheetError(f"{cell}: datasheet.row_notes names {row}, which is no row of {cell}")
        if not isinstance(note, str) or not note.strip() or "|" in note:
            raise DatasheetError(f"{cell}: datasheet.row_notes.{row} must be a sentence without '|'")
    return notes


# Corners of a value

def corner_label(where: str, locked: dict[str, bench.Corner]) -> str:
    # name the corner of a value as the corner table does, whatever else the value was run at
    name, *settings = where.split()
    temp = None
    for setting in settings:
        key, _, text = setting.partition("=")
        if key == "temp":
            try:
                temp = float(text)
            except ValueError:
                raise DatasheetError(f"the corner {where!r} has a temperature {text!r} that is not a number") from None
    if temp is None:
        if name not in locked:
            raise DatasheetError(f"the corner {where!r} names no temperature, and {name} is not a sign-off corner")
        temp = locked[name].temp
    if name in locked and locked[name].temp == temp:
        return name
    return f"{name} temp={temp:g}"


def corner_labels(locked: dict[str, bench.Corner]) -> list[str]:
    labels = list(locked)
    labels += [corner_label(f"{corner.name} temp={corner.temp:g}", locked) for corner in bench.extra_corners(True, locked)]
    return list(dict.fromkeys(labels))


def span(spec: Spec, found: list[Value]) -> str:
    # give a range as its least and greatest value, a maximum as its greatest and a minimum as its least
    if not found:
        return "not measured"
    if spec.low is not None and spec.high is not None:
        low, high = least(found).value, greatest(found).value
        return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"
    if spec.high is not None:
        return number(greatest(found).value)
    return number(least(found).value)


def corner_lines(cell: str, rows: list[str], specs: dict[str, Spec], values: list[Value],
                 locked: dict[str, bench.Corner]) -> list[str]:
    # state each row at every corner
    labelled = [(corner_label(value.where, locked), value) for value in values if value.row in rows]
    lines = [
        f"### {cell} at every corner",
        "",
        "A figure with both limits is given as its least and greatest value at the corner, over every setting "
        "that its row sweeps, and a figure with a maximum as its greatest.",
        "",
        "| Corner | " + " | ".join(f"{row} ({specs[row].unit})" for row in rows) + " | Run |",
        "|---|" + "---|" * len(rows) + "---|",
    ]
    for label in corner_labels(locked):
        here = [value for corner, value in labelled if corner == label]
        runs = ", ".join(dict.fromkeys(value.run for value in here)) or "none"
        cells = [span(specs[row], [value for value in here if value.row == row]) for row in rows]
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {runs} |")
    return lines


# The kit's pad cell

def kit_io_root() -> Path:
    try:
        return bench.kit_root() / KIT_IO
    except bench.BenchError as error:
        raise DatasheetError(str(error)) from None


def lef_area(path: Path, macro: str) -> float:
    # read the size of one macro from a LEF file, in square micrometres
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    text = path.read_text(errors="replace")
    body = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text,
                     re.MULTILINE | re.DOTALL)
    if not body:
        raise DatasheetError(f"{path} has no macro {macro}")
    size = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body.group(1), re.MULTILINE)
    if len(size) != 1:
        raise DatasheetError(f"{path} gives macro {macro} {len(size)} readable sizes, not one")
    return float(size[0][0]) * float(size[0][1])


@dataclass(frozen=True)
class Leakage:
    library: str
    vdd: float
    vddio: float
    temp: float
    current_ua: dict


def liberty_leakage(path: Path, cell: str, optional: bool = False) -> Leakage | None:
    # the greatest leakage current of a cell per supply, from the power of each state over the supply's voltage
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    text = path.read_text(errors="replace")

    def one(pattern: str, what: str) -> str:
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise DatasheetError(f"{path} has {len(found)} readable {what}, not one")
        return found[0]

    library = one(r"^\s*library\s*\(\s*\"?([\w.]+)\"?\s*\)", "library names")
    unit = one(r"^\s*leakage_power_unit\s*:\s*\"?1\s*([pnum]?W)\"?\s*;", "leakage power units")
    maps = dict(re.findall(r"^\s*voltage_map\s*\(\s*(\w+)\s*,\s*([0-9.eE+-]+)\s*\)", text, re.MULTILINE))
    try:
        temp = float(one(r"^\s*nom_temperature\s*:\s*([^;]+);", "nominal temperatures"))
        vdd, vddio = float(maps["vdd"]), float(maps["iovdd"])
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{path} has no readable supply or temperature: {error}") from None

    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", text, re.MULTILINE)
    if not start:
        raise DatasheetError(f"{path} has no cell {cell}")
    following = re.search(r"^\s*cell\s*\(", text[start.end():], re.MULTILINE)
    body = text[start.end():start.end() + following.start()] if following else text[start.end():]
    supplies = dict(re.findall(r"pg_pin\s*\(\s*(\w+)\s*\)\s*{[^}]*?voltage_name\s*:\s*\"?(\w+)\"?", body))

    # The kit's dummy library holds the cells with no power at all, which optional skips.
    groups = re.findall(r"leakage_power\s*\(\s*\)\s*{([^}]*)}", body)
    if not groups and optional:
        return None
    currents: dict[str, float] = {}
    for group in groups:
        value = re.findall(r"value\s*:\s*([0-9.eE+-]+)\s*;", group)
        pin = re.findall(r"related_pg_pin\s*:\s*\"?(\w+)\"?\s*;", group)
        if len(value) != 1 or len(pin) != 1:
            raise DatasheetError(f"{path}: a leakage_power group of {cell} has no single value and supply")
        if pin[0] not in supplies or supplies[pin[0]] not in maps:
            raise DatasheetError(f"{path}: {cell} names supply {pin[0]}, which has no voltage")
        volts = float(maps[supplies[pin[0]]])
        current = float(value[0]) * POWER_UNITS[unit] / volts * 1e6
        currents[pin[0]] = max(currents.get(pin[0], current), current)
    for supply in SUPPLIES:
        if supply not in currents:
            raise DatasheetError(f"{path} gives {cell} no leakage on {supply}")
    return Leakage(library, vdd, vddio, temp, {supply: currents[supply] for supply in SUPPLIES})


def kit_leakages(folder: Path, cell: str, locked: dict[str, bench.Corner]) -> list[tuple[str, Leakage]]:
    # take the kit's libraries whose supplies and temperature are those of one of the corners
    corners = list(locked.values()) + bench.extra_corners(True, locked)
    found = []
    for path in sorted(folder.glob("*.lib")):
        text = path.read_text(errors="replace")
        if not re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text, re.MULTILINE):
            continue
        if not re.search(r"^\s*nom_temperature\s*:", text, re.MULTILINE):
            continue
        leakage = liberty_leakage(path, cell, optional=True)
        if leakage is None:
            continue
        for corner in corners:
            if (corner.vdd, corner.vddio, corner.temp) == (leakage.vdd, leakage.vddio, leakage.temp):
                label = corner_label(f"{corner.name} temp={corner.temp:g}", locked)
                if label in dict(found):
                    raise DatasheetError(f"two Liberty files in {folder} hold {cell} at the corner {label}")
                found.append((label, leakage))
                break
    if not found:
        raise DatasheetError(f"no Liberty file in {folder} holds {cell} at the supplies and temperature of a corner")
    order = corner_labels(locked)
    return sorted(found, key=lambda pair: order.index(pair[0]))


def standard_lines(cell: str, table: dict, specs: dict[str, Spec], values: list[Value],
                   locked: dict[str, bench.Corner], root: Path = ROOT) -> list[str]:
    # set the cell beside the standard's limits and beside the kit's pad cell
    standard, kit_cell = table.get("standard"), table.get("kit_cell")
    if not isinstance(standard, str) or not standard.strip():
        raise DatasheetError(f"{cell}: datasheet.standard must name the standard")
    if not isinstance(kit_cell, str) or not kit_cell.strip():
        raise DatasheetError(f"{cell}: datasheet.kit_cell must name a cell of the kit")
    rows = row_list(table, "standard_rows", specs, cell)
    title = standard.split(",")[0]
    lines = [
        f"### {cell} against {title} and {kit_cell}",
        "",
        f"The limits of the rows below are those of {standard}. "
        f"The kit's {kit_cell} is a single-ended output with no enable, so its leakage is that of a driving output, "
        f"while the figure of {cell} is its standby current with en low.",
        "",
        f"| Row | Figure | {title} | {cell} | Unit |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        spec = specs[row]
        found = [value for value in values if value.row == row]
        lines.append(f"| {row} | {spec.about} | {limit_text(spec)} | {span(spec, found)} | {spec.unit} |")

    # area from the LEF views
    io = kit_io_root()
    kit_area = lef_area(io / "lef" / "sg13g2_io.lef", kit_cell)
    own_lef = root / "lef" / f"{cell}.lef"
    own_area = f"{lef_area(own_lef, cell):g}" if own_lef.is_file() else "open, no layout yet"
    lines += ["", f"| Area (µm²) | {cell} | {kit_cell} |", "|---|---|---|",
              f"| from the LEF view | {own_area} | {kit_area:g} |"]

    # leakage of the kit's cell beside the cell's own standby
    standby = standby_rows(cell, specs)
    lines += ["", f"| Corner | Kit library | {kit_cell} iovdd (uA) | {kit_cell} vdd (uA) "
              f"| {cell} standby iovdd (uA) | {cell} standby vdd (uA) |", "|---|---|---|---|---|---|"]
    for label, leakage in kit_leakages(io / "lib", kit_cell, locked):
        own = []
        for supply in SUPPLIES:
            found = [value for value in values if value.row == standby[supply].name
                     and corner_label(value.where, locked) == label]
            own.append(number(greatest(found).value) if found else "not measured")
        lines.append(f"| {label} | {leakage.library} | {number(leakage.current_ua['iovdd'])} "
                     f"| {number(leakage.current_ua['vdd'])} | {own[0]} | {own[1]} |")
    return lines


def standby_summary(cells: list[str], specs: dict[str, Spec], values: list[Value]) -> list[str]:
    # pick the worst standby current of each cell and supply
    lines = ["| Cell | Supply | Worst | Limit | Unit | Met | Corner | Run |", "|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for supply, spec in standby_rows(cell, specs).items():
            found = [value for value in values if value.row == spec.name]
            if found:
                pick = greatest(found)
                lines.append(f"| {cell} | {supply} | {number(pick.value)} | {limit_text(spec)} | {spec.unit} "
                             f"| {met(spec, pick.value)} | {pick.where} | {pick.run} |")
            else:
                lines.append(f"| {cell} | {supply} | not measured | {limit_text(spec)} | {spec.unit} | no | | |")
    return lines


def render(cells: list[str], specs: dict[str, Spec], values: list[Value], command: str,
           config: dict | None = None, schematic: list[str] | tuple = (),
           tables: str = "signoff's spec/values.csv and build/corners/values.csv") -> str:
    lines = [
        f"<!-- Generated by {command} from {tables}. "
        "Edit the generator, not this file. -->",
        "",
        "# bondpitch datasheet",
        "",
        "Every figure in this datasheet is simulated on the extracted layout of its cell, "
        "except those of a cell whose layout is not drawn yet, whose section says so. "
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
    locked = bench.read_corners()
    lines += corner_table(locked)

    # state layout figures, or schematic figures of a cell without layout, and only of the cells asked for
    listed = list(cells) + [cell for cell in schematic if cell not in cells]
    kinds = {cell: "schematic" if cell in schematic else "layout" for cell in listed}
    netlist_of = {spec.name: kinds[spec.cell] for spec in specs.values() if spec.cell in kinds}
    values = [value for value in values if netlist_of.get(value.row) == value.netlist]

    lines += ["", "## Standby current", "",
              "The worst standby current of each cell and supply over every corner that was run.", ""]
    lines += standby_summary(listed, specs, values)

    for cell in listed:
        rows = [spec for spec in specs.values() if spec.cell == cell]
        if not rows:
            raise DatasheetError(f"the specification has no row for {cell}")

        # list every figure of the cell
        lines += ["", f"## {cell}", ""]
        if kinds[cell] == "schematic":
            lines += [f"The figures of `{cell}` are simulated on its schematic netlist, because its layout is not drawn "
                      "yet. The sign-off run puts the extracted layout of bp_bias beside it, and the corner runs put "
                      "the schematic netlist of bp_bias.", ""]
        elif config is not None:
            lines += [extraction(cell, config), ""]
        notes = usage_notes(cell)
        if notes:
            lines += [f"- {note}" for note in notes] + [""]
        lines += [
            "| Row | Figure | Limit | Worst | Unit | Met | Corner | Run |",
            "|---|---|---|---|---|---|---|---|",
        ]
        beside = row_notes(cell_datasheet(cell), specs, cell)
        for spec in rows:
            lines += figure_lines(spec, values, beside.get(spec.name))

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

        # state chosen rows at every corner, and the cell beside its standard and the kit
        table = cell_datasheet(cell)
        chosen = row_list(table, "corners", specs, cell)
        if chosen:
            cell_values = [value for value in values if specs[value.row].cell == cell]
            lines += [""] + corner_lines(cell, chosen, specs, cell_values, locked)
        if "standard" in table or "kit_cell" in table:
            cell_values = [value for value in values if specs[value.row].cell == cell]
            lines += [""] + standard_lines(cell, table, specs, cell_values, locked)

    # count the values of each run
    lines += ["", "## Runs", "", "| Run | Values |", "|---|---|"]
    for run in dict.fromkeys(value.run for value in values):
        lines.append(f"| {run} | {sum(1 for value in values if value.run == run)} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bondpitch.views.datasheet")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--schematic", action="append", default=[], metavar="CELL",
                        help="a cell without layout, stated from its schematic figures")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF_VALUES)
    parser.add_argument("--corners", type=Path, action="append", default=None,
                        help="a table of make corners, given once for each run (default: build/corners/values.csv)")
    parser.add_argument("--out", type=Path, default=TARGET)
    args = parser.parse_args(argv)
    if not args.cells and not args.schematic:
        parser.error("name at least one cell")
    named = " ".join(args.cells + [f"--schematic {cell}" for cell in args.schematic])
    command = f"make datasheet (python -m bondpitch.views.datasheet {named})"
    corner_tables = args.corners or [CORNER_VALUES]

    # name the tables in the header when they are not the usual ones
    tables = "signoff's spec/values.csv and build/corners/values.csv"
    if args.signoff != SIGNOFF_VALUES or corner_tables != [CORNER_VALUES]:
        paths = [args.signoff] + corner_tables
        named_paths = [str(path.resolve().relative_to(ROOT)) if path.resolve().is_relative_to(ROOT) else str(path)
                       for path in paths]
        tables = ", ".join(named_paths[:-1]) + " and " + named_paths[-1]

    try:
        specs = read_specs()
        print(f"reading {args.signoff}", flush=True)
        values = read_signoff(args.signoff)
        for table in corner_tables:
            print(f"reading {table}", flush=True)
            values += read_values(table, corner_runs.COLUMNS)
        check_rows(values, specs)
        text = render(args.cells, specs, values, command, corner_runs.read_toml(corner_runs.CONFIG), args.schematic,
                      tables)
    except (DatasheetError, corner_runs.CornersError, bench.BenchError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    partial = args.out.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(args.out)
    print(f"wrote {args.out} for {', '.join(args.cells + args.schematic)} from {len(values)} values")
    return 0


if __name__ == "__main__":
    sys.exit(main())
