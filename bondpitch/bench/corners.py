# Extra corner runs

import argparse
import csv
import datetime
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bondpitch.bench import cmloop
from bondpitch.bench import run as bench

ROOT = bench.ROOT
CONFIG = ROOT / "signoff" / "bondpitch.toml"
OUT = ROOT / "build" / "corners"
FIXTURE_CELL = "bp_bias"
COLUMNS = ["row", "where", "value", "unit", "netlist", "run"]


class CornersError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    at: tuple = ()
    swept: bool = False

    def combinations(self) -> list[dict]:
        names = [name for name, _ in self.at]
        return [dict(zip(names, values)) for values in itertools.product(*(values for _, values in self.at))]


def read_toml(path: Path) -> dict:
    if not path.is_file():
        raise CornersError(f"{path} is missing")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornersError(f"{path} is not readable TOML: {error}") from None


def read_specs(config: dict, config_path: Path = CONFIG) -> list[dict]:
    # gather the rows of the configuration and of every file it includes, and of the files those include
    specs = list(config.get("spec", []))
    pending = [config]
    seen = set()
    while pending:
        includes = pending.pop().get("include", [])
        includes = [includes] if isinstance(includes, str) else includes
        for include in includes:
            if include in seen:
                raise CornersError(f"{config_path} includes {include} twice or in a cycle")
            seen.add(include)
            table = read_toml(ROOT / include)
            specs += table.get("spec", [])
            pending.append(table)

    names = [spec.get("name") for spec in specs]
    for name in names:
        if not isinstance(name, str):
            raise CornersError(f"{config_path} or its includes hold a [[spec]] without a name")
        if names.count(name) > 1:
            raise CornersError(f"{config_path} and its includes hold two [[spec]] rows named {name}")
    return specs


def cell_benches(config: dict, cell: str, config_path: Path = CONFIG) -> dict[str, Path]:
    benches = {}
    for entry in config.get("bench", []):
        if entry.get("cell") != cell:
            continue
        name, deck = entry.get("name"), entry.get("deck")
        if not name or not deck:
            raise CornersError(f"{config_path} has a [[bench]] of {cell} without name or deck")
        path = ROOT / deck
        if not path.is_file():
            raise CornersError(f"bench {name} of {cell} has no deck {path}")
        benches[name] = path
    if not benches:
        raise CornersError(f"{config_path} lists no [[bench]] with cell = {cell}")
    return benches


def only_benches(benches: dict[str, Path], names: list[str], cell: str) -> dict[str, Path]:
    # keep the named benches, every one of which the cell must have
    if not names:
        return benches
    missing = [name for name in names if name not in benches]
    if missing:
        raise CornersError(f"{cell} has no bench {', '.join(missing)}")
    return {name: path for name, path in benches.items() if name in names}


def at_table(at: object, where: str) -> tuple[tuple, bool]:
    # split off temperature, which each corner sets itself
    if not isinstance(at, dict):
        raise CornersError(f"{where} has an at that is not a table")
    items = []
    swept = False
    for name, values in sorted(at.items()):
        values = values if isinstance(values, list) else [values]
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CornersError(f"{where} has at.{name} = {value!r}, which the bench runner cannot set")
        if name == "temp":
            swept = True
            continue
        items.append((name, tuple(float(value) for value in values)))
    return tuple(items), swept


def spec_rows(specs: list[dict], benches: dict[str, Path]) -> list[Row]:
    rows = []
    for spec in specs:
        name = spec["name"]
        figure = spec.get("figure")
        if not isinstance(figure, str) or "." not in figure:
            raise CornersError(f"row {name} has no figure BENCH.NAME")
        bench_name, _, figure_name = figure.partition(".")
        if bench_name not in benches:
            continue

        # leave mismatch rows to signoff, which draws the samples
        if "samples" in spec:
            print(f"  {name}: mismatch samples are left to signoff", flush=True)
            continue

        at, swept = at_table(spec.get("at", {}), f"row {name}")
        rows.append(Row(name, bench_name, figure_name, spec.get("unit", ""), at, swept))
    return rows


def expected(rows: list[Row], bench_name: str) -> dict:
    counts = bench.BENCH_FIGURES.get(bench_name, {})
    return {row.figure: counts.get(row.figure, 0) for row in rows if row.bench == bench_name}


def where(corner: bench.Corner, at: dict) -> str:
    parts = [corner.name, f"temp={corner.temp:g}"]
    parts += [f"{name}={value:g}" for name, value in sorted(at.items())]
    return " ".join(parts)


def own_settings(corner: bench.Corner, at: dict) -> dict:
    # drop the settings that the corner makes anyway, so that a row at the corner's own iovdd and a row
    # swept over iovdd share one run
    made = {"vdd": corner.vdd, "vddio": corner.vddio}
    return {name: value for name, value in at.items() if made.get(name) != value}


def measure(
    rows: list[Row],
    benches: dict[str, Path],
    netlist: Path,
    plain: list[bench.Corner],
    swept: list[bench.Corner],
    root: Path,
    workers: int | None = None,
    kind: str = "layout",
) -> list[dict]:
    if not netlist.is_file():
        made_by = "make extract" if kind == "layout" else "make library"
        raise CornersError(f"the {kind} netlist {netlist} is missing ({made_by} writes it)")

    # share one run among every row that needs it
    jobs: dict[tuple, bench.Job] = {}
    wanted = []
    for row in rows:
        for corner in swept if row.swept else plain:
            for at in row.combinations():
                own = own_settings(corner, at)
                key = (row.bench, corner, tuple(sorted(own.items())))
                if key not in jobs:
                    jobs[key] = bench.Job(benches[row.bench], corner, netlist, own, expected(rows, row.bench), root)
                wanted.append((row, corner, at, key))

    keys = list(jobs)
    results = dict(zip(keys, bench.run_many([jobs[key] for key in keys], workers, progress=True)))

    # list every printed value under its row
    records = []
    for row, corner, at, key in wanted:
        for value in results[key][row.figure]:
            records.append(
                {"row": row.name, "where": where(corner, at), "value": f"{value:.6g}", "unit": row.unit, "netlist": kind}
            )
    return records


def fixture_netlist(cell: str, folder: Path, build: Path = ROOT / "build") -> Path:
    # join the cell's schematic netlist with the bias cell's, as the loop-gain run does
    cell_netlist = build / cell / f"{cell}.spice"
    bias_netlist = build / FIXTURE_CELL / f"{FIXTURE_CELL}.spice"
    for netlist in (cell_netlist, bias_netlist):
        if not netlist.is_file():
            raise CornersError(f"the schematic netlist {netlist} is missing (make library writes it)")
    try:
        text = cmloop.fixture(cell_netlist, bias_netlist, cell)
    except cmloop.LoopError as error:
        raise CornersError(str(error)) from None
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}_fixture.spice"
    path.write_text(f"* {cell} with {FIXTURE_CELL}, joined by bondpitch.bench.corners from the schematic netlists\n"
                    + text)
    return path


def run_name() -> str:
    try:
        commit = bench.commit()
    except bench.BenchError as error:
        raise CornersError(str(error)) from None
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"make corners {stamp} {commit}"


def write_values(records: list[dict], run: str, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    with partial.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for record in records:
            writer.writerow(dict(record, run=run))
    partial.replace(path)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bondpitch.bench.corners")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--schematic", action="append", default=[], metavar="CELL",
                        help="a cell without layout, run on its schematic netlist")
    parser.add_argument("--fixtured", action="append", default=[], metavar="CELL",
                        help=f"a cell without layout whose benches hold {FIXTURE_CELL}, run on both schematic netlists")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice runs, at most the core count")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--bench", action="append", default=[], metavar="NAME",
                        help="run only these benches of the cells, given once for each")
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help="the sign-off configuration that lists the cells' benches (default: signoff/bondpitch.toml)")
    args = parser.parse_args(argv)

    # drop the last result, so that a failed run leaves none behind
    values = args.out / "values.csv"
    values.unlink(missing_ok=True)

    try:
        run = run_name()
        config_path = args.config if args.config.is_absolute() else ROOT / args.config
        config = read_toml(config_path)
        specs = read_specs(config, config_path)
        records = []
        if not args.cells and not args.schematic and not args.fixtured:
            raise CornersError("name at least one cell")
        listed = [(cell, "layout") for cell in args.cells] + [(cell, "schematic") for cell in args.schematic]
        listed += [(cell, "fixtured") for cell in args.fixtured]
        for cell, kind in listed:
            benches = only_benches(cell_benches(config, cell, config_path), args.bench, cell)
            print(f"{cell}: benches {', '.join(benches)}", flush=True)
            rows = spec_rows(specs, benches)
            if not rows:
                raise CornersError(f"no row of the specification names a figure of {cell}'s benches")

            # list the corners of this cell
            plain = bench.extra_corners(False)
            swept = bench.extra_corners(True)
            labels = ", ".join(where(corner, {}) for corner in (swept if any(row.swept for row in rows) else plain))
            print(f"{cell}: {len(rows)} rows at {labels}", flush=True)

            if kind == "layout":
                netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
            elif kind == "schematic":
                netlist = ROOT / "build" / cell / f"{cell}.spice"
            else:
                netlist = fixture_netlist(cell, args.out / "runs" / cell)
                print(f"{cell}: schematic netlists of {cell} and {FIXTURE_CELL} joined in {netlist}", flush=True)
                kind = "schematic"
            records += measure(rows, benches, netlist, plain, swept, args.out / "runs" / cell, args.jobs, kind)
    except (CornersError, bench.BenchError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    write_values(records, run, values)
    print(f"wrote {len(records)} values to {values} ({run})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
