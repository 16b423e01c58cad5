# Device fits

import argparse
import datetime
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from bondpitch.bench.run import CORNERS, BenchError, Corner, Job, commit, corner_of, run_many

ROOT = Path(__file__).resolve().parents[2]
FITS = Path(__file__).with_name("fits.toml")
BUILD = ROOT / "build" / "fits"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
FIT_CORNERS = ("tt", "ss", "ff")
FIT_TEMP = 25.0
WORKERS = 2

# Sweep grid as fractions of each device's supply. Binary fractions keep ngspice's stepping exact,
# so both ends of the grid are hit.
GATE_STEP = 1 / 128
DRAIN_STEP = 1 / 16
GATE_POINTS = 129
DRAIN_POINTS = 16
# Fit windows
STRONG_MARGIN = 0.1
WEAK_MARGIN = 0.05
WEAK_SLOPE_SHARE = 0.9
WEAK_LEAST_POINTS = 3
ITERATIONS = 4
ABSTOL = 1e-16
RISE_LEAST = 10


class FitError(BenchError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    length: float
    width: float
    domain: str

    @property
    def sign(self) -> int:
        return 1 if self.polarity == "n" else -1


def device(kind: str, polarity: str, length_um: float, width_um: float = 5.0) -> Device:
    model = f"sg13_{kind}_{polarity}mos"
    name = f"{kind}_{polarity}mos_l{length_um:g}"
    return Device(name, model, polarity, length_um * 1e-6, width_um * 1e-6, "vdd" if kind == "lv" else "vddio")


# Each gate length that the cells draw for logic: sg13_lv at its minimum, sg13_hv at the 0.45 um default
# of the helpers and at the 1 um of the level shifters' keepers and the bias start-up.
DEVICES = tuple(
    device(kind, polarity, length)
    for kind, lengths in (("lv", (0.13,)), ("hv", (0.45, 1.0)))
    for length in lengths
    for polarity in ("n", "p")
)


def nominal_supplies() -> dict[str, float]:
    # sweeps span the typical corner's supplies, so that every corner is fitted on one window
    typical = CORNERS["tt"]
    return {"vdd": typical.vdd, "vddio": typical.vddio}


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# Deck

def netlist_text(devices: tuple[Device, ...], supplies: dict[str, float]) -> str:
    lines = ["* device fixtures swept by vgate and vdrain, as fractions of each supply",
             "vgate sweep_gate 0 0", "vdrain sweep_drain 0 0"]
    for index, each in enumerate(devices, start=1):
        span = each.sign * supplies[each.domain]
        lines += [f"* {each.name}",
                  f"egate{index} g{index} 0 sweep_gate 0 {span:g}",
                  f"edrain{index} d{index} 0 sweep_drain 0 {span:g}",
                  f"vmeter{index} d{index} m{index} 0",
                  f"xdev{index} m{index} g{index} 0 0 {each.model} w={each.width * 1e6:g}u "
                  f"l={each.length * 1e6:g}u ng=1 m=1"]
    return "\n".join(lines) + "\n"


def deck_text(devices: tuple[Device, ...]) -> str:
    lines = ["Device I-V sweeps for the sizing fits",
             "* Set abstol well below the off currents, because at the default 1 pA the points below 10 pA moved",
             "* by up to 20 % between a deck of one device and a deck of six.",
             f".option abstol={ABSTOL:g}", ".control"]

    # gate capacitance where an inverter's input sits low, halfway and high
    for gate, drain in ((0, 1), (0.5, 0.5), (1, 0)):
        lines += [f"alter vgate dc = {gate}", f"alter vdrain dc = {drain}", "op"]
        for index, each in enumerate(devices, start=1):
            lines += [f"let cap = abs(@n.xdev{index}.n{each.model}[cgg])", f'echo "cg{index} = $&cap"']

    # drain current over the grid, printed point by point
    lines.append(f"dc vgate 0 1 {GATE_STEP!r} vdrain {DRAIN_STEP!r} 1 {DRAIN_STEP!r}")
    for index, each in enumerate(devices, start=1):
        lines.append(f"let id{index} = {each.sign} * i(vmeter{index})")
    lines += ["let gate = v(sweep_gate)", "let drain = v(sweep_drain)",
              "let points = length(gate)", 'echo "points = $&points"', "let k = 0", "while k < points",
              "let value = gate[k]", 'echo "gate = $&value"', "let value = drain[k]", 'echo "drain = $&value"']
    for index in range(1, len(devices) + 1):
        lines += [f"let value = id{index}[k]", f'echo "id{index} = $&value"']
    lines += ["let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected(devices: tuple[Device, ...]) -> dict[str, int]:
    points = GATE_POINTS * DRAIN_POINTS
    figures = {"points": 1, "gate": points, "drain": points}
    for index in range(1, len(devices) + 1):
        figures[f"id{index}"] = points
        figures[f"cg{index}"] = 3
    return figures


def sweep_job(devices: tuple[Device, ...], corner: Corner, root: Path, supplies: dict[str, float]) -> Job:
    # write the fixtures and the deck into the run's own folder
    folder = root / corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    netlist, deck = folder / "devices.spice", folder / "device_iv.sp"
    netlist.write_text(netlist_text(devices, supplies))
    deck.write_text(deck_text(devices))
    return Job(deck, corner, netlist, expect=expected(devices), root=folder / "runs")


# Sweep data

@dataclass(frozen=True)
class Sweep:
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray
    supply: float
    temp: float


def sweeps_of(figures: dict, devices: tuple[Device, ...], supplies: dict[str, float],
              temp: float) -> list[tuple[Sweep, list[float]]]:
    # split one run's figures into each device's sweep and its three gate capacitances
    points = GATE_POINTS * DRAIN_POINTS
    if figures.get("points") != [float(points)]:
        raise FitError(f"the sweep has {figures.get('points')} points, expected {points}")
    gate, drain = np.array(figures["gate"]), np.array(figures["drain"])
    out = []
    for index, each in enumerate(devices, start=1):
        supply = supplies[each.domain]
        current = np.array(figures[f"id{index}"])
        if np.any(current <= 0):
            worst = float(current.min())
            raise FitError(f"{each.name} carries {worst:g} A against its polarity; the fixture or its sign is wrong")
        out.append((Sweep(gate * supply, drain * supply, current, supply, temp), figures[f"cg{index}"]))
    return out


# Fit

def saturation_current(vgs, vds, k: float, vt: float, lam: float):
    # saturation branch of the square law with channel-length modulation, after "What is a CMOS
    # inverter? Derivation and implementation of the transfer characteristic, noise margins and power
    # consumption", section on the square-law model
    return 0.5 * k * (vgs - vt) ** 2 * (1 + lam * vds)


def top_curve(sweep: Sweep) -> tuple[np.ndarray, np.ndarray]:
    top = np.isclose(sweep.vds, sweep.supply, rtol=1e-4)
    if top.sum() < 5:
        raise FitError(f"the sweep holds {top.sum()} points at the full drain voltage, too few to fit")
    order = np.argsort(sweep.vgs[top])
    return sweep.vgs[top][order], sweep.current[top][order]


def threshold_guess(sweep: Sweep) -> float:
    # extrapolate the square root of the current from its steepest point
    vgs, current = top_curve(sweep)
    if not current[-1] >= RISE_LEAST * current[0]:
        raise FitError(f"the drain current never rises with the gate voltage: {current[0]:.3g} A at "
                       f"{vgs[0]:g} V and {current[-1]:.3g} A at {vgs[-1]:g} V, less than {RISE_LEAST} times")
    root = np.sqrt(current)
    slope = np.gradient(root, vgs)
    best = int(np.argmax(slope))
    return float(vgs[best] - root[best] / slope[best])


def output_slope(sweep: Sweep, vt: float) -> float:
    # lambda as the median over gate voltages of each saturated output curve's slope over its intercept
    ratios = []
    for vgs in np.unique(sweep.vgs[sweep.vgs >= vt + STRONG_MARGIN]):
        chosen = np.isclose(sweep.vgs, vgs) & (sweep.vds >= vgs - vt)
        if chosen.sum() >= 3:
            rise, offset = np.polyfit(sweep.vds[chosen], sweep.current[chosen], 1)
            ratios.append(rise / offset)
    if not ratios:
        raise FitError(f"no output curve above V_T = {vt:.3f} V holds three saturated points")
    return float(np.median(ratios))


def strong_fit(sweep: Sweep) -> tuple[float, float, float, float]:
    # lambda from the output curves, then k and V_T over the saturated points above threshold,
    # reselected as V_T moves
    vt = threshold_guess(sweep)
    k = None
    for _ in range(ITERATIONS):
        lam = output_slope(sweep, vt)
        chosen = (sweep.vgs >= vt + STRONG_MARGIN) & (sweep.vds >= sweep.vgs - vt)
        vgs, vds, current = sweep.vgs[chosen], sweep.vds[chosen], sweep.current[chosen]
        if k is None:
            k = float(np.median(2 * current / ((vgs - vt) ** 2 * (1 + lam * vds))))

        def residual(params):
            return saturation_current(vgs, vds, params[0], params[1], lam) / current - 1

        result = least_squares(residual, [k, vt], x_scale=[k, 0.1])
        if not result.success:
            raise FitError(f"the square-law fit did not converge: {result.message}")
        k, vt = (float(value) for value in result.x)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return k, vt, lam, rms


def weak_fit(sweep: Sweep, vt: float) -> tuple[float, float]:
    # slope factor n and I_0 from the steepest run of log current below threshold at full drain voltage
    vgs, current = top_curve(sweep)
    below = vgs <= vt - WEAK_MARGIN
    vgs, logs = vgs[below], np.log(current[below])
    if len(vgs) < WEAK_LEAST_POINTS:
        raise FitError(f"only {len(vgs)} points lie below V_T = {vt:.3f} V")
    slope = np.gradient(logs, vgs)
    best = int(np.argmax(slope))
    if slope[best] <= 0:
        raise FitError("the current below threshold never rises with the gate voltage")
    low = high = best
    while low > 0 and slope[low - 1] >= WEAK_SLOPE_SHARE * slope[best]:
        low -= 1
    while high < len(vgs) - 1 and slope[high + 1] >= WEAK_SLOPE_SHARE * slope[best]:
        high += 1
    if high - low + 1 < WEAK_LEAST_POINTS:
        raise FitError(f"the steepest run below threshold holds {high - low + 1} points, fewer than "
                       f"{WEAK_LEAST_POINTS}")
    rise, offset = np.polyfit(vgs[low:high + 1], logs[low:high + 1], 1)
    thermal = thermal_voltage(sweep.temp)
    n = 1 / (rise * thermal)
    i0 = math.exp(offset + rise * vt) / (1 - math.exp(-sweep.supply / thermal))
    return float(n), i0


@dataclass(frozen=True)
class Fit:
    device: str
    model: str
    polarity: str
    corner: str
    temp: float
    supply: float
    width: float
    length: float
    kp: float
    vt: float
    lam: float
    n: float
    i0: float
    cg: float
    rms: float

    def mos(self, width: float):
        # the model's device at this fit's length, k and I_0 scaled by W/L
        from bondpitch.sizing.model import Mos

        if not width > 0:
            raise FitError(f"a width of {width!r} m is no device")
        return Mos(self.kp * width / self.length, self.vt, self.lam)

    def off_current(self, width: float) -> float:
        return self.i0 * width / self.length


def fit_device(each: Device, sweep: Sweep, caps: list[float], corner: str) -> Fit:
    k, vt, lam, rms = strong_fit(sweep)
    if k <= 0 or lam < 0 or not 0 < vt < sweep.supply:
        raise FitError(f"{each.name} at {corner}: k {k:g}, V_T {vt:g} V, lambda {lam:g} 1/V is no device")
    n, i0 = weak_fit(sweep, vt)
    squares = each.width / each.length
    cg = float(np.mean(caps)) / each.width
    return Fit(each.name, each.model, each.polarity, corner, sweep.temp, sweep.supply, each.width, each.length,
               k / squares, vt, lam, n, i0 / squares, cg, rms)


def run_fits(devices: tuple[Device, ...], corners: list[Corner], root: Path = BUILD,
             workers: int = WORKERS, progress: bool = True) -> list[Fit]:
    supplies = nominal_supplies()
    jobs = [sweep_job(devices, corner, root, supplies) for corner in corners]
    results = run_many(jobs, workers, progress=progress)
    fits = []
    for corner, figures in zip(corners, results):
        for each, (sweep, caps) in zip(devices, sweeps_of(figures, devices, supplies, corner.temp)):
            fits.append(fit_device(each, sweep, caps, corner.name))
    return fits


# Fits file

FIELDS = {
    "device": str, "model": str, "polarity": str, "corner": str, "temp_c": float, "supply_v": float,
    "width_m": float, "length_m": float, "kp_a_per_v2": float, "vt_v": float, "lambda_per_v": float,
    "n": float, "i0_a": float, "cg_f_per_m": float, "rms": float,
}
ATTRIBUTES = ("device", "model", "polarity", "corner", "temp", "supply", "width", "length", "kp", "vt", "lam",
              "n", "i0", "cg", "rms")
RUN_FIELDS = ("command", "commit", "utc")


@dataclass(frozen=True)
class Table:
    command: str
    commit: str
    utc: str
    fits: tuple[Fit, ...]

    def find(self, name: str, corner: str) -> Fit:
        found = [each for each in self.fits if each.device == name and each.corner == corner]
        if not found:
            raise FitError(f"the fits hold no {name} at {corner}")
        return found[0]


def write_table(table: Table) -> str:
    out = [f"# Square-law and subthreshold fits of the kit's MOS models, generated by `{table.command}`",
           f"# at commit {table.commit}, {table.utc}. Regenerate with make fits, never by hand.",
           "# k = kp_a_per_v2 * W / L and I_0 = i0_a * W / L hold at the fitted length only.", "",
           "[run]"]
    out += [f'{key} = "{getattr(table, key)}"' for key in RUN_FIELDS]
    for each in table.fits:
        out += ["", "[[fit]]"]
        for key, attribute in zip(FIELDS, ATTRIBUTES):
            value = getattr(each, attribute)
            out.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}")
    return "\n".join(out) + "\n"


def read_table(path: Path = FITS) -> Table:
    if not path.is_file():
        raise FitError(f"the fits file {path} is missing; run make fits")
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FitError(f"{path} is not readable TOML: {error}") from None

    # the run that made the table
    run = data.get("run")
    if not isinstance(run, dict) or set(run) != set(RUN_FIELDS) or not all(
            isinstance(run[key], str) and run[key] for key in RUN_FIELDS):
        raise FitError(f"{path} wants a [run] table of exactly {', '.join(RUN_FIELDS)}")
    if set(data) != {"run", "fit"} or not isinstance(data["fit"], list) or not data["fit"]:
        raise FitError(f"{path} wants [run] and [[fit]] tables only, and at least one fit")

    # each fit, checked field by field
    fits, seen = [], set()
    for number, entry in enumerate(data["fit"], start=1):
        where = f"{path} fit {number}"
        if not isinstance(entry, dict) or set(entry) != set(FIELDS):
            missing = sorted(set(FIELDS) - set(entry)) if isinstance(entry, dict) else []
            raise FitError(f"{where} wants exactly the keys of a fit (missing: {', '.join(missing) or 'none'})")
        values = []
        for key, kind in FIELDS.items():
            value = entry[key]
            if kind is float:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise FitError(f"{where} has {key} = {value!r}, not a finite number")
                value = float(value)
            elif not isinstance(value, str) or not value:
                raise FitError(f"{where} has {key} = {value!r}, not a name")
            values.append(value)
        fit = Fit(*values)
        check_fit(fit, where)
        if (fit.device, fit.corner) in seen:
            raise FitError(f"{where} repeats {fit.device} at {fit.corner}")
        seen.add((fit.device, fit.corner))
        fits.append(fit)
    return Table(run["command"], run["commit"], run["utc"], tuple(fits))


def check_fit(fit: Fit, where: str) -> None:
    if fit.polarity not in ("n", "p"):
        raise FitError(f"{where} has polarity {fit.polarity!r}, not n or p")
    for key in ("supply", "width", "length", "kp", "n", "i0", "cg"):
        if not getattr(fit, key) > 0:
            raise FitError(f"{where} has {key} = {getattr(fit, key)!r}, which must be positive")
    if fit.lam < 0:
        raise FitError(f"{where} has a negative lambda ({fit.lam!r})")
    if not 0 < fit.vt < fit.supply:
        raise FitError(f"{where} has V_T = {fit.vt!r} V outside 0 to its supply of {fit.supply!r} V")


def now() -> str:
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bondpitch.sizing.fit")
    parser.add_argument("--corner", action="append", help="process corner at 25 C, default: tt, ss and ff")
    parser.add_argument("--out", type=Path, default=FITS)
    parser.add_argument("--root", type=Path, default=BUILD)
    parser.add_argument("-j", "--jobs", type=int, default=WORKERS)
    options = parser.parse_args(argv)
    command = "python -m bondpitch.sizing.fit" + "".join(f" {word}" for word in (argv or sys.argv[1:]))

    try:
        revision, started = commit(), now()
        corners = [corner_of(f"{name}@{FIT_TEMP:g}") for name in options.corner or FIT_CORNERS]
        print(f"fit: {len(DEVICES)} devices at {', '.join(corner.label for corner in corners)}", flush=True)
        fits = run_fits(DEVICES, corners, options.root, options.jobs)
    except BenchError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    # print the table as it is written
    for each in fits:
        print(f"{each.device:14} {each.corner}: kp {each.kp * 1e6:8.2f} uA/V2, V_T {each.vt:.4f} V, "
              f"lambda {each.lam:.4f} 1/V, n {each.n:.3f}, I_0 {each.i0:.3e} A, "
              f"C_g {each.cg * 1e9:.3f} fF/um, rms {each.rms:.3f}")
    options.out.write_text(write_table(Table(command, revision, started, tuple(fits))))
    print(f"fit: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
