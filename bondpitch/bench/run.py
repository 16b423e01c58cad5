# Bench runner

import argparse
import dataclasses
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from collections.abc import Mapping
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
NGSPICE_TIMEOUT_S = 1800
ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "bondpitch.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODEL_CORNERS = ("typ", "bcs", "wcs")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddio: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def at_temp(self, temp: float) -> "Corner":
        return Corner(self.name, self.process, self.vdd, self.vddio, temp, self.res, self.cap, self.hbt)

    @property
    def label(self) -> str:
        default = CORNERS.get(self.name)
        if default is not None and default.temp == self.temp:
            return self.name
        return f"{self.name}_{self.temp:g}C"

    @property
    def folder(self) -> str:
        # The label drops the locked temperature and every field but the name, so the folder
        # spells out the exact temperature and each field that differs from the named corner.
        default = CORNERS.get(self.name)
        parts = [self.name, f"{exact(self.temp)}C"]
        for key in ("process", "vdd", "vddio", "res", "cap", "hbt"):
            value = getattr(self, key)
            if default is None or getattr(default, key) != value:
                parts.append(f"{key}={exact(value) if isinstance(value, float) else value}")
        return "_".join(parts)


def exact(value: float) -> str:
    # write a number so that it reads back the same, without a trailing .0
    text = repr(float(value))
    return text.removesuffix(".0")


# Corners that make corners adds to the locked tt and ss, as name, temperature, whether only
# rows swept over temperature take it, and for a process corner that the locked file lacks its
# vdd, vddio, res and cap. The others take the locked corner of their name.
EXTRA_CORNERS = [
    ("ff", -40, False, (1.32, 3.6, "bcs", "bcs")),
    ("ff", 125, False, (1.32, 3.6, "bcs", "bcs")),
    ("sf", -40, False, (1.2, 3.3, "typ", "typ")),
    ("fs", -40, False, (1.2, 3.3, "typ", "typ")),
    ("ss", -40, False, None),
    ("tt", 125, True, None),
    ("ss", 125, True, None),
]


def read_corners(path: Path = LIMITS) -> dict[str, Corner]:
    # read the locked corners
    if not path.is_file():
        raise BenchError(f"the specification {path} is missing")
    try:
        with path.open("rb") as handle:
            tables = tomllib.load(handle).get("corner")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path} is not readable TOML: {error}") from None
    if not isinstance(tables, list) or not tables:
        raise BenchError(f"{path} has no [[corner]] tables")

    corners = {}
    for table in tables:
        name = table.get("name") if isinstance(table, dict) else None
        if not isinstance(name, str):
            raise BenchError(f"{path} has a [[corner]] without a name")
        corners[name] = corner_from_table(table, f"{path} corner {name}")

    # insist on the two sign-off corners
    for needed in ("tt", "ss"):
        if needed not in corners:
            raise BenchError(f"{path} has no [[corner]] named {needed}")
    return corners


def corner_from_table(table: dict, where: str) -> Corner:
    def number(value, key):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"{where} has no number for {key}")
        return float(value)

    def model(key):
        value = table.get(key, "typ")
        if value not in MODEL_CORNERS:
            raise BenchError(f"{where} has {key} = {value!r}, not one of {', '.join(MODEL_CORNERS)}")
        return value

    process = table.get("process")
    if process not in PROCESSES:
        raise BenchError(f"{where} has process {process!r}, not one of {', '.join(PROCESSES)}")
    params = table.get("params", {})
    if not isinstance(params, dict):
        raise BenchError(f"{where} has params that are not a table")
    return Corner(
        table["name"],
        process,
        number(table.get("vdd"), "vdd"),
        number(params.get("vddio"), "params.vddio"),
        number(table.get("temp"), "temp"),
        model("res"),
        model("cap"),
        model("hbt"),
    )


def extra_corners(swept: bool, locked: Mapping[str, Corner] | None = None) -> list[Corner]:
    # build the make corners list, with the swept-only entries when asked
    locked = CORNERS if locked is None else locked
    corners = []
    for name, temp, swept_only, own in EXTRA_CORNERS:
        if swept_only and not swept:
            continue
        if own is None:
            if name not in locked:
                raise BenchError(f"make corners wants the locked corner {name}, which the specification lacks")
            corners.append(locked[name].at_temp(temp))
        else:
            vdd, vddio, res, cap = own
            corners.append(Corner(name, name, vdd, vddio, temp, res, cap))
    return corners


class CornerTable(Mapping):
    # The limits file is read on first use, so that a broken file fails the run that needs it.
    def __init__(self, path: Path = LIMITS):
        self.path = path
        self.table: dict[str, Corner] | None = None

    def load(self) -> dict[str, Corner]:
        if self.table is None:
            table = read_corners(self.path)
            for name, temp, _, own in EXTRA_CORNERS:
                if own is not None and name not in table:
                    vdd, vddio, res, cap = own
                    table[name] = Corner(name, name, vdd, vddio, temp, res, cap)
            self.table = table
        return self.table

    def __getitem__(self, name: str) -> Corner:
        return self.load()[name]

    def __iter__(self):
        return iter(self.load())

    def __len__(self) -> int:
        return len(self.load())


CORNERS = CornerTable()

# Figures that the project's benches must print, with the number of values
BENCH_FIGURES = {
    "term_dc": {"r_ohm": 1},
    "term_standby": {"iovdd_ua": 1, "vdd_ua": 1, "pad_ua": 14, "off_ua": 10},
    "term_pwrseq": {"iovdd_ua": 4},
    "bias_dc": {"iref_ua": 1, "vbg_v": 1, "kick_mv": 1, "offset_mv": 1, "line_v": 1},
    "bias_start": {"iref_ua": 6, "start_us": 6},
    "bias_standby": {"iovdd_ua": 1, "vdd_ua": 1, "line_mv": 1, "unit_ua": 1},
    "bias_pwrseq": {"iovdd_ua": 5},
    "bias_step": {"step_pct": 1, "dip_pct": 1, "shift_pct": 1},
    "tx_dc": {"vod_mv": 2, "vos_v": 2, "tail_ma": 2, "dvod_mv": 1, "dvos_mv": 1},
    "tx_standby": {"iovdd_ua": 2, "vdd_ua": 2, "pad_ua": 10, "off_ua": 10},
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_VALUE = re.compile(rf"^\s*({NUMBER})\s*((?:(?:targ|trig|from|to|at)\s*=\s*{NUMBER}\s*)*)$")
# A failed source stepping counts as an error, because the transient fallback that follows can leave currents unsettled at the microampere level.
ERROR_LINE = re.compile(
    r"\berror\b|simulation interrupted|no such vector|measure.*failed|source stepping failed", re.IGNORECASE
)


@dataclass
class Job:
    deck: Path
    corner: Corner
    netlist: Path
    at: dict = field(default_factory=dict)
    expect: dict = field(default_factory=dict)
    root: Path = Path("build/bench")
    sample: int | None = None

    @property
    def bench(self) -> str:
        return self.deck.stem

    @property
    def folder(self) -> Path:
        # Every run ends in a leaf of its own, because a run empties its folder first and must not take the
        # folder of a run of other settings or samples with it.
        folder = self.root / self.corner.folder / self.bench
        if self.at:
            folder = folder / "_".join(f"{key}={exact(value)}" for key, value in sorted(self.at.items()))
        return folder / ("nominal" if self.sample is None else f"sample_{self.sample}")


def commit() -> str:
    # name the commit of a run, marked dirty when the tree has changes
    try:
        return subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty", "--abbrev=7"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"git cannot name the commit of this run: {error}") from None


def kit_root() -> Path:
    # stop when the kit cannot be found
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set, so the kit's models cannot be found")
    root = Path(pdk_root) / KIT_NAME
    for needed in ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models"):
        if not (root / needed).exists():
            raise BenchError(f"the kit has no {root / needed}")
    return root


def check_sample(sample: int | None) -> None:
    if sample is not None and (isinstance(sample, bool) or not isinstance(sample, int) or sample < 1):
        raise BenchError(f"a mismatch sample is numbered from 1, not {sample!r}")


def header(corner: Corner, netlist: Path, at: dict, kit: Path, sample: int | None = None) -> str:
    models = kit / "libs.tech/ngspice/models"
    check_sample(sample)
    libraries = [
        ("cornerMOSlv.lib", f"mos_{corner.process}"),
        ("cornerMOShv.lib", f"mos_{corner.process}"),
        ("cornerRES.lib", f"res_{corner.res}"),
        ("cornerCAP.lib", f"cap_{corner.cap}"),
        ("cornerHBT.lib", f"hbt_{corner.hbt}"),
    ]
    # A mismatch sample takes the kit's mismatch sections, the diode section and the bond pad
    # models in signoff's order, and seeds ngspice with the sample number, so that sample K
    # draws the same devices as signoff's sample K.
    if sample is not None:
        libraries = [(file_name, f"{section}_mismatch") for file_name, section in libraries]
        libraries.append(("cornerDIO.lib", f"dio_{corner.process}"))
    lines = [f"* corner {corner.label}: {corner.process}, res {corner.res}, cap {corner.cap}, hbt {corner.hbt}"
             + ("" if sample is None else f", mismatch sample {sample}")]
    for file_name, section in libraries:
        path = models / file_name
        if not path.exists():
            raise BenchError(f"the kit has no model file {path}")
        if not re.search(rf"^\s*\.lib\s+{section}\s*$", path.read_text(), re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"{path} has no section {section}")
        lines.append(f".lib {path} {section}")
    if sample is not None:
        pads = models / "sg13g2_bondpad.lib"
        if not pads.exists():
            raise BenchError(f"the kit has no model file {pads}")
        lines.append(f".include {pads}")
        lines.append(f".option seed={sample}")
    lines.append(f".temp {exact(corner.temp)}")
    params = {"vdd": corner.vdd, "vddio": corner.vddio}
    params.update(at)
    lines.extend(f".param {name}={exact(value)}" for name, value in params.items())
    lines.append(f".include {netlist.resolve()}")
    return "\n".join(lines) + "\n"


def compose(deck_text: str, head: str, deck_name: str) -> str:
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BenchError(f"{deck_name} has no title line")

    # refuse decks that bring their own models or cells
    for number, line in enumerate(lines[1:], start=2):
        if re.match(r"^\s*\.(lib|include|inc)\b", line, re.IGNORECASE):
            raise BenchError(f"{deck_name}:{number} loads its own file ({line.strip()}), the header does that")
    return "\n".join([lines[0], head.rstrip("\n")] + lines[1:]) + "\n"


def parse(output: str, expect: dict) -> dict:
    figures: dict[str, list[float]] = {}
    for line in output.splitlines():
        # stop on an ngspice error
        if ERROR_LINE.search(line):
            raise BenchError(f"ngspice reported: {line.strip()}")

        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        value = FIGURE_VALUE.match(rest)
        if not value:
            raise BenchError(f"garbled figure line: {line.strip()}")
        number = float(value.group(1))
        if not math.isfinite(number):
            raise BenchError(f"figure {name} is not finite: {line.strip()}")
        figures.setdefault(name, []).append(number)

    # check every expected figure and its count
    for name, count in expect.items():
        values = figures.get(name, [])
        if not values:
            raise BenchError(f"figure {name} is missing from the output")
        if count and len(values) != count:
            raise BenchError(f"figure {name} has {len(values)} values, expected {count}")
    return figures


def run(job: Job) -> dict:
    kit = kit_root()
    deck_text = job.deck.read_text()
    text = compose(deck_text, header(job.corner, job.netlist, job.at, kit, job.sample), job.deck.name)

    # prepare the run folder
    folder = job.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    spiceinit = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")

    # run ngspice single-threaded
    env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=KIT_NAME, OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder,
            env=env,
            capture_output=True,
            text=True,
            timeout=NGSPICE_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{job.bench} at {job.corner.label} ran past {NGSPICE_TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} in {folder}")
    try:
        return parse(output, job.expect)
    except BenchError as error:
        raise BenchError(f"{folder}: {error}") from None


def cores() -> int:
    # count the cores this process may use, which taskset can narrow
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run_many(jobs: list[Job], workers: int | None = None, progress: bool = False) -> list[dict]:
    available = cores()
    count = max(1, min(workers or available, available, len(jobs)))
    results = []
    with ProcessPoolExecutor(max_workers=count) as pool:
        for number, (job, figures) in enumerate(zip(jobs, pool.map(run, jobs)), start=1):
            if progress:
                at = " ".join(f"{key}={value:g}" for key, value in sorted(job.at.items()))
                sample = "" if job.sample is None else f" sample {job.sample}"
                print(f"[{number}/{len(jobs)}] {job.bench} at {job.corner.label}{sample} {at}".rstrip(), flush=True)
            results.append(figures)
    return results


def worst(values: list[float], sense: str) -> float:
    # pick the greatest or least value
    if not values:
        raise BenchError("no values to pick from")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise ValueError(f"sense must be max or min, not {sense}")


def worst_of(results: list[dict], name: str, sense: str) -> float:
    values = []
    for figures in results:
        if name not in figures:
            raise BenchError(f"figure {name} is missing from a run")
        values.extend(figures[name])
    return worst(values, sense)


def spread(values: list[float]) -> tuple[float, float]:
    # mean and sample standard deviation, as signoff's sigma over mean takes them
    if len(values) < 2:
        raise BenchError(f"a spread needs two samples or more, not {len(values)}")
    return statistics.fmean(values), statistics.stdev(values)


def sample_jobs(job: Job, samples: int) -> list[Job]:
    # one job a mismatch sample, seeds 1 to samples
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise BenchError(f"the sample count must be 1 or more, not {samples!r}")
    return [dataclasses.replace(job, sample=sample) for sample in range(1, samples + 1)]


def corner_of(text: str) -> Corner:
    # take a corner name with an optional temperature, such as ss@-40
    name, _, temp = text.partition("@")
    if name not in CORNERS:
        raise BenchError(f"unknown corner {name}, known: {', '.join(CORNERS)}")
    corner = CORNERS[name]
    return corner.at_temp(float(temp)) if temp else corner


def at_values(items: list[str]) -> list[dict]:
    # expand NAME=V1,V2 into every combination
    combos = [{}]
    for item in items:
        name, _, values = item.partition("=")
        if not name or not values:
            raise BenchError(f"--at wants NAME=VALUES, not {item}")
        combos = [dict(combo, **{name: float(value)}) for combo in combos for value in values.split(",")]
    return combos


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bondpitch.bench.run")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--corner", action="append", default=[], help="tt, ss, ff, sf, fs, optionally @TEMP")
    parser.add_argument("--at", action="append", default=[], help="NAME=V1,V2")
    parser.add_argument("--expect", action="append", default=[], help="figure name that must be printed")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--root", type=Path, default=Path("build/bench"))
    parser.add_argument("--samples", type=int, default=None, help="mismatch samples 1 to N, seeded as signoff seeds them")
    args = parser.parse_args(argv)

    expect = dict(BENCH_FIGURES.get(args.deck.stem, {}))
    expect.update({name: 0 for name in args.expect})
    try:
        corners = [corner_of(text) for text in (args.corner or ["tt"])]
        plain = [
            Job(args.deck, corner, args.netlist, at, expect, args.root)
            for corner in corners
            for at in at_values(args.at)
        ]
        jobs = plain if args.samples is None else [each for job in plain for each in sample_jobs(job, args.samples)]
        print(f"running {len(jobs)} job(s) of {args.deck.name}", flush=True)
        results = run_many(jobs, args.jobs)
    except BenchError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    for job, figures in zip(jobs, results):
        at = " ".join(f"{key}={value:g}" for key, value in job.at.items())
        sample = "" if job.sample is None else f"sample {job.sample}"
        for name, values in figures.items():
            for value in values:
                print(f"{job.corner.label} {at} {sample} {name} = {value:.6g}".replace("   ", " ").replace("  ", " "))

    # spread of each single-valued figure over the samples of each corner and point
    if args.samples is not None and args.samples >= 2:
        for job in plain:
            group = [figures for each, figures in zip(jobs, results) if each.corner == job.corner and each.at == job.at]
            at = " ".join(f"{key}={value:g}" for key, value in job.at.items())
            for name in group[0]:
                if any(len(figures.get(name, [])) != 1 for figures in group):
                    continue
                mean, sigma = spread([figures[name][0] for figures in group])
                ratio = f", sigma/mean {sigma / mean:.6g}" if mean else ""
                print(f"{job.corner.label} {at} {name}: mean {mean:.6g}, sigma {sigma:.6g}{ratio} "
                      f"over {len(group)} samples".replace("  ", " "))
    return 0


if __name__ == "__main__":
    sys.exit(main())
