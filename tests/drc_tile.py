# Kit DRC on tiles of test cells

import json
import math
import os
import re
import shutil
import subprocess
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

from bondpitch.layout.geometry import Box

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
DECK = KIT / "libs.tech/klayout/tech/drc/run_drc.py"

# Cases are placed 40 um apart, twice LU.a, because a tie in a neighbouring case
# within reach of a latch-up rule could hide a fault. A marker is counted for the
# case whose box, grown by 10 um, holds it whole.
GAP = 40000
MARGIN = 10000

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POINT = rf"{NUMBER},{NUMBER}"
POINTS = rf"{POINT}(?:;{POINT})*"
SHAPES = {
    "polygon": re.compile(rf"\({POINTS}(?:/{POINTS})*\)"),
    "box": re.compile(rf"\({POINT};{POINT}\)"),
    "edge": re.compile(rf"\({POINT};{POINT}\)"),
    "edge-pair": re.compile(rf"\({POINT};{POINT}\)[|/]\({POINT};{POINT}\)"),
    "path": re.compile(rf"(\({POINTS}\)) w={NUMBER} bx={NUMBER} ex={NUMBER} r=(?:true|false)"),
}
TRANS = re.compile(rf"([rm])(0|45|90|135|180|270) \*1 ({NUMBER}),({NUMBER})")


class TileError(Exception):
    pass


@dataclass
class Built:
    name: str
    cell: str = ""
    gds: Path | None = None
    error: str | None = None

    def path(self) -> Path:
        if self.error:
            raise AssertionError(f"{self.name} was not built: {self.error}")
        return self.gds


@dataclass
class TileRun:
    name: str
    boxes: dict[str, Box] = field(default_factory=dict)
    counts: dict[str, dict[str, int]] = field(default_factory=dict)
    failed: dict[str, str] = field(default_factory=dict)
    error: str | None = None

    def of(self, case: str) -> dict[str, int]:
        if case in self.failed:
            raise AssertionError(f"{case} was not built, so tile {self.name} does not hold it: {self.failed[case]}")
        if self.error:
            raise AssertionError(f"kit DRC of tile {self.name} gives no result: {self.error}")
        if case not in self.boxes:
            raise AssertionError(f"{case} is not placed in tile {self.name}")
        return dict(self.counts.get(case, {}))

    def part(self, keys, label: str) -> "TileRun":
        # give a group of the tile's cases the tile's own result and error
        keep = set(keys)
        return TileRun(f"{self.name} ({label} cases)",
                       {case: box for case, box in self.boxes.items() if case in keep},
                       {case: rules for case, rules in self.counts.items() if case in keep},
                       {case: error for case, error in self.failed.items() if case in keep},
                       self.error)


# Tile

def build_tile(name: str, cases: dict[str, tuple[str, Path]], path: Path) -> dict[str, Box]:
    import klayout.db as db

    tile = db.Layout()
    tile.dbu = 0.001
    top = tile.create_cell(name)
    boxes = {}
    x = 0
    for case, (cell_name, gds) in cases.items():
        # copy the case's cell tree under its own name
        source = db.Layout()
        source.read(str(gds))
        if not source.has_cell(cell_name):
            raise TileError(f"{gds} has no cell {cell_name}")
        if abs(source.dbu - tile.dbu) > 1e-12:
            raise TileError(f"{gds} has a database unit of {source.dbu} um, the tile {tile.dbu} um")
        if tile.has_cell(cell_name):
            raise TileError(f"tile {name} already holds a cell named {cell_name}")
        bounds = source.cell(cell_name).bbox()
        if bounds.empty():
            raise TileError(f"cell {cell_name} in {gds} is empty")
        target = tile.create_cell(cell_name)
        target.copy_tree(source.cell(cell_name))

        # place it to the right of the last case
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(x - bounds.left, -bounds.bottom)))
        boxes[case] = Box(x - MARGIN, -MARGIN, x + bounds.width() + MARGIN, bounds.height() + MARGIN)
        print(f"placed {case} ({cell_name}) in tile {name} at x = {x / 1000} um")
        x = math.ceil((x + bounds.width() + GAP) / 1000) * 1000

    path.parent.mkdir(parents=True, exist_ok=True)
    tile.write(str(path))
    return boxes


# Deck

def deck_tables() -> list[str]:
    # name the tables as run_drc.py does, from the files after their section numbers
    tables = ["sg13g2_maximal"]
    for group in ("feol", "beol", "forbidden", "geometry", "pin"):
        for deck in sorted((DECK.parent / "rule_decks" / group).glob("*.drc")):
            parts = deck.stem.split("_")
            tables.append("_".join(parts[2:]) if len(parts) >= 3 else deck.stem)
    if len(tables) == 1:
        raise TileError(f"the kit DRC in {DECK.parent} has no rule tables")
    return tables


def run_deck(gds: Path, top: str, run_dir: Path, timeout: int = 1800) -> tuple[Path, int]:
    python = os.environ.get("PYTHON_EXE")
    if not python or not Path(python).is_file():
        raise TileError("PYTHON_EXE does not name the Python that runs the kit DRC")
    if not DECK.is_file():
        raise TileError(f"{DECK} is missing")
    shutil.rmtree(run_dir, ignore_errors=True)
    # leave out global density, because an unfilled test cell cannot meet it
    command = [python, str(DECK), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--no_density", "--mp=2"]
    print("running", " ".join(command))
    started = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise TileError(f"the kit DRC of {top} did not finish in {timeout} s") from None
    output = result.stdout + result.stderr
    log = run_dir.with_suffix(".log")
    log.write_text(output)
    print(f"kit DRC of {top} took {time.monotonic() - started:.0f} s and exited with {result.returncode}")

    # check that every table ran to its end
    # The deck logs a table that crashes and goes on without its report, so
    # each table's own log must show that it completed.
    if result.returncode not in (0, 1):
        raise TileError(f"the kit DRC of {top} exited with {result.returncode}, see {log}")
    if "generated an exception" in output:
        raise TileError(f"a table of the kit DRC of {top} crashed, see {log}")
    for table in deck_tables():
        table_log = run_dir / f"{gds.stem}_{top}_{table}.log"
        if not table_log.is_file() or " completed in " not in table_log.read_text(errors="replace"):
            raise TileError(f"table {table} of the kit DRC of {top} did not complete, see {table_log}")

    reports = sorted(run_dir.glob("*.lyrdb"))
    if len(reports) != 1:
        raise TileError(f"the kit DRC of {top} left {len(reports)} reports in {run_dir}, not one")
    return reports[0], result.returncode


# Report

def _points(value: str) -> list[tuple[float, float]] | None:
    kind, _, text = value.strip().partition(": ")
    pattern = SHAPES.get(kind)
    if pattern is None:
        return None
    match = pattern.fullmatch(text.strip())
    if not match:
        raise TileError(f"cannot read the {kind} value '{value.strip()}'")
    shape = match.group(1) if kind == "path" else text
    return [(float(x), float(y)) for x, y in re.findall(rf"({NUMBER}),({NUMBER})", shape)]


def transform(trans: str, point: tuple[float, float]) -> tuple[float, float]:
    match = TRANS.fullmatch(trans.strip())
    if not match:
        raise TileError(f"cannot read the cell transformation '{trans}'")
    kind, angle, dx, dy = match.groups()
    x, y = point
    if kind == "m":
        x, y = {"0": (x, -y), "45": (y, x), "90": (-x, y), "135": (-y, -x)}.get(angle, (None, None))
    else:
        x, y = {"0": (x, y), "90": (-y, x), "180": (-x, -y), "270": (y, -x)}.get(angle, (None, None))
    if x is None:
        raise TileError(f"cannot read the cell transformation '{trans}'")
    return x + float(dx), y + float(dy)


def _cell_key(cell) -> str:
    name = (cell.findtext("name") or "").strip()
    variant = (cell.findtext("variant") or "").strip()
    return f"{name}:{variant}" if variant else name


def _placements(cell: str, top: str, references: dict, depth: int = 0) -> list[list[str]]:
    # list the chains of transformations that take the cell into the top cell
    if cell == top:
        return [[]]
    if depth > 20 or not references.get(cell):
        raise TileError(f"cell {cell} of the report has no path to the top cell {top}")
    chains = []
    for parent, trans in references[cell]:
        chains += [[trans] + chain for chain in _placements(parent, top, references, depth + 1)]
    return chains


def read_items(report: Path) -> list[tuple[str, list[list[tuple[int, int]]]]]:
    if not report.is_file():
        raise TileError(f"DRC report {report} is missing")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise TileError(f"DRC report {report} is not XML: {error}") from None
    top = (root.findtext("top-cell") or "").strip()
    items = root.find("items")
    if root.tag != "report-database" or not top or items is None:
        raise TileError(f"DRC report {report} has no top cell or no item list")

    # collect each cell's references to its parents
    references = {}
    cells = root.find("cells")
    for cell in [] if cells is None else cells.findall("cell"):
        refs = references.setdefault(_cell_key(cell), [])
        for ref in cell.iter("ref"):
            parent, trans = ref.findtext("parent"), ref.findtext("trans")
            if not parent or not trans:
                raise TileError(f"DRC report {report} has a reference of {_cell_key(cell)} without parent or transformation")
            refs.append((parent.strip(), trans.strip()))

    # place every item's points in the top cell
    found = []
    for number, item in enumerate(items.iter("item"), 1):
        rule = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or top).strip()
        if not rule:
            raise TileError(f"item {number} of {report} has no rule")
        points = []
        for value in item.iter("value"):
            points += _points(value.text or "") or []
        if not points:
            raise TileError(f"item {number} of {report} ({rule}) has no coordinates")
        placements = []
        for chain in _placements(cell, top, references):
            placed = points
            for trans in chain:
                placed = [transform(trans, point) for point in placed]
            placements.append([(round(x * 1000), round(y * 1000)) for x, y in placed])
        found.append((rule, placements))
    return found


def box_of(points: list[tuple[int, int]], boxes: dict[str, Box]) -> str:
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    holders = [name for name, box in boxes.items()
               if box.x0 <= min(xs) and max(xs) <= box.x1 and box.y0 <= min(ys) and max(ys) <= box.y1]
    where = f"({min(xs) / 1000}, {min(ys) / 1000}) to ({max(xs) / 1000}, {max(ys) / 1000}) um"
    if not holders:
        raise TileError(f"marker at {where} lies in no case's box")
    if len(holders) > 1:
        raise TileError(f"marker at {where} lies on the boxes of {' and '.join(sorted(holders))}")
    return holders[0]


def counts_by_box(report: Path, boxes: dict[str, Box]) -> dict[str, dict[str, int]]:
    counts = {name: {} for name in boxes}
    for rule, placements in read_items(report):
        try:
            holders = {box_of(points, boxes) for points in placements}
        except TileError as error:
            raise TileError(f"{rule} {error}") from None
        for name in holders:
            counts[name][rule] = counts[name].get(rule, 0) + 1
    return counts


# Whole run

def run_tile(name: str, keys: list[str], built: dict[str, Built], folder: Path) -> TileRun:
    run = TileRun(name)
    cases = {}
    for key in keys:
        if built[key].error:
            run.failed[key] = built[key].error
        else:
            cases[key] = (built[key].cell, built[key].gds)
    try:
        if not cases:
            raise TileError("no case was built")
        gds = folder / f"{name}.gds"
        run.boxes = build_tile(name, cases, gds)
        report, status = run_deck(gds, name, folder / name)
        run.counts = counts_by_box(report, run.boxes)
        markers = sum(sum(rules.values()) for rules in run.counts.values())
        if (status == 1) != (markers > 0):
            raise TileError(f"the kit DRC exited with {status} but its report holds {markers} markers")
    except Exception as error:
        run.error = f"{type(error).__name__}: {error}"
        print(f"tile {name}: {run.error}")
        return run
    for key, rules in run.counts.items():
        print(f"tile {name}, {key}: {rules or 'clean'}")
    return run


# Results of the make step

def write_run(run: TileRun, path: Path, sources: str) -> None:
    record = {
        "name": run.name,
        "sources": sources,
        "boxes": {case: [box.x0, box.y0, box.x1, box.y1] for case, box in run.boxes.items()},
        "counts": run.counts,
        "failed": run.failed,
        "error": run.error,
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    partial.replace(path)


def read_record(path: Path, sources: str) -> dict:
    if not path.is_file():
        raise TileError(f"{path} is missing; run make drc-tiles first")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TileError(f"{path} is not readable JSON: {error}") from None
    if not isinstance(record, dict):
        raise TileError(f"{path} holds no record")
    if record.get("sources") != sources:
        raise TileError(f"{path} was made from other sources than these; run make drc-tiles again")
    return record


def _table(value, where: str) -> dict:
    if not isinstance(value, dict):
        raise TileError(f"{where} is not a table")
    return value


def _whole(value, where: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise TileError(f"{where} is not a whole number")
    return value


def _text(value, where: str) -> str:
    if not isinstance(value, str):
        raise TileError(f"{where} is not text")
    return value


def read_run(name: str, path: Path, sources: str) -> TileRun:
    # a result that cannot be read fails every test of its tile
    try:
        record = read_record(path, sources)
        if record.get("name") != name:
            raise TileError(f"{path} holds tile {record.get('name')!r}, not {name}")
        boxes = {}
        for case, values in _table(record.get("boxes"), f"{path} boxes").items():
            if not isinstance(values, list) or len(values) != 4:
                raise TileError(f"{path} box of {case} is not four numbers")
            boxes[case] = Box(*(_whole(value, f"{path} box of {case}") for value in values))
        counts = {}
        for case, rules in _table(record.get("counts"), f"{path} counts").items():
            counts[case] = {_text(rule, f"{path} rule of {case}"): _whole(count, f"{path} count of {case} {rule}")
                            for rule, count in _table(rules, f"{path} counts of {case}").items()}
        failed = {case: _text(error, f"{path} error of {case}")
                  for case, error in _table(record.get("failed"), f"{path} failed").items()}
        error = record.get("error")
        if error is not None:
            error = _text(error, f"{path} error")
        if error is None and set(counts) != set(boxes):
            raise TileError(f"{path} counts markers for other cases than it places")
    except (TileError, ValueError) as error:
        return TileRun(name, error=f"{type(error).__name__}: {error}")
    return TileRun(name, boxes, counts, failed, error)


def write_cases(built: dict[str, Built], path: Path, sources: str) -> None:
    record = {
        "sources": sources,
        "cases": {key: {"cell": case.cell, "gds": str(case.gds) if case.gds else None, "error": case.error}
                  for key, case in built.items()},
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    partial.replace(path)


def read_cases(keys: list[str], path: Path, sources: str) -> dict[str, Built]:
    # a case that the record lacks or cannot give fails only its own tests
    try:
        cases = _table(read_record(path, sources).get("cases"), f"{path} cases")
    except TileError as error:
        return {key: Built(key, error=f"TileError: {error}") for key in keys}
    built = {}
    for key in keys:
        entry = cases.get(key)
        if not isinstance(entry, dict):
            built[key] = Built(key, error=f"TileError: {path} holds no case {key}")
        elif entry.get("error") is not None:
            built[key] = Built(key, error=str(entry["error"]))
        elif not isinstance(entry.get("cell"), str) or not isinstance(entry.get("gds"), str):
            built[key] = Built(key, error=f"TileError: {path} gives case {key} no cell or no GDS")
        elif not Path(entry["gds"]).is_file():
            built[key] = Built(key, error=f"TileError: {entry['gds']} of case {key} is missing")
        else:
            built[key] = Built(key, entry["cell"], Path(entry["gds"]))
    return built
