# Off-current study

from dataclasses import dataclass
from pathlib import Path

from bondpitch.bench.run import BenchError, Corner, Job
from bondpitch.sizing import fit, model
from bondpitch.sizing.fit import ABSTOL, Device, Fit

# two gate lengths a flavour: the cells' own length and a longer one
DEVICES = tuple(
    fit.device(kind, polarity, length)
    for kind, lengths in (("lv", (0.13, 0.26)), ("hv", (0.45, 1.0)))
    for length in lengths
    for polarity in ("n", "p")
)
CONDITIONS = ("tt@25", "ff@125")
# sg13_lv length that the cells draw
CELL_LENGTH = 0.13e-6
# The plan's budget: unstacked off sg13_lv width a cell, and the current it allows at ff and 125 C.
BUDGET_WIDTH = 40e-6
BUDGET_CURRENT = 40e-6 * 13e-9 / 1e-6


class LeakageError(BenchError):
    pass


def supply_name(device: Device) -> str:
    return device.domain


def off_netlist(devices: tuple[Device, ...]) -> str:
    # each device alone and two in series, gates off, across its own supply
    lines = ["* off-state fixtures at the corner's supplies", "vcore core 0 {vdd}", "vio io 0 {vddio}"]
    for index, each in enumerate(devices, start=1):
        rail = "core" if each.domain == "vdd" else "io"
        size = f"w={each.width * 1e6:g}u l={each.length * 1e6:g}u ng=1 m=1"
        lines.append(f"* {each.name}")
        if each.polarity == "n":
            lines += [f"valone{index} {rail} da{index} 0", f"xalone{index} da{index} 0 0 0 {each.model} {size}",
                      f"vstack{index} {rail} ds{index} 0", f"xtop{index} ds{index} 0 mid{index} 0 {each.model} {size}",
                      f"xfoot{index} mid{index} 0 0 0 {each.model} {size}"]
        else:
            lines += [f"valone{index} {rail} sa{index} 0",
                      f"xalone{index} 0 {rail} sa{index} {rail} {each.model} {size}",
                      f"vstack{index} {rail} ss{index} 0",
                      f"xtop{index} mid{index} {rail} ss{index} {rail} {each.model} {size}",
                      f"xfoot{index} 0 {rail} mid{index} {rail} {each.model} {size}"]
    return "\n".join(lines) + "\n"


def off_deck(devices: tuple[Device, ...]) -> str:
    lines = ["Off current of each device alone and stacked two high",
             "* abstol far below the femtoampere currents that the deck reads",
             f".option abstol={ABSTOL:g}", ".control", "op"]
    for index in range(1, len(devices) + 1):
        lines += [f"let value = i(valone{index})", f'echo "alone{index} = $&value"',
                  f"let value = i(vstack{index})", f'echo "stacked{index} = $&value"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def off_job(devices: tuple[Device, ...], corner: Corner, root: Path) -> Job:
    folder = root / corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    netlist, deck = folder / "off_fixtures.spice", folder / "off_current.sp"
    netlist.write_text(off_netlist(devices))
    deck.write_text(off_deck(devices))
    expect = {f"{kind}{index}": 1 for index in range(1, len(devices) + 1) for kind in ("alone", "stacked")}
    return Job(deck, corner, netlist, expect=expect, root=folder / "runs")


@dataclass(frozen=True)
class Off:
    device: Device
    corner: str
    temp: float
    supply: float
    alone: float
    stacked: float
    estimate: float

    @property
    def where(self) -> str:
        return f"{self.corner.split('_')[0]} {self.temp:g} °C"

    @property
    def per_um(self) -> tuple[float, float, float]:
        scale = 1e-6 / self.device.width
        return self.alone * scale, self.stacked * scale, self.estimate * scale


def off_currents(figures: dict, devices: tuple[Device, ...], fits: list[Fit], corner: Corner) -> list[Off]:
    # ngspice's currents beside the subthreshold estimate of the same corner's fit
    rows = []
    for index, (each, fitted) in enumerate(zip(devices, fits), start=1):
        if fitted.device != each.name:
            raise LeakageError(f"the fit of {fitted.device} stands where {each.name} belongs")
        supply = corner.vdd if each.domain == "vdd" else corner.vddio
        alone, stacked = figures[f"alone{index}"][0], figures[f"stacked{index}"][0]
        if not (alone > 0 and stacked > 0):
            raise LeakageError(f"{each.name} at {corner.label} draws {alone:g} A alone and {stacked:g} A stacked "
                               "from its supply, which must both be positive")
        estimate = model.subthreshold_current(fitted.off_current(each.width), 0.0, supply, fitted.vt, fitted.n,
                                              corner.temp + fit.KELVIN)
        rows.append(Off(each, corner.label, corner.temp, supply, alone, stacked, estimate))
    return rows


def worst_off(rows: list[Off], kind: str = "lv", length: float = CELL_LENGTH) -> Off:
    # the leakiest unstacked device of a flavour at one length, per um, over every row
    chosen = [row for row in rows
              if row.device.model.startswith(f"sg13_{kind}_") and abs(row.device.length - length) < 1e-12]
    if not chosen:
        raise LeakageError(f"no {kind} device {length * 1e6:g} um long among the off-current rows")
    return max(chosen, key=lambda row: row.per_um[0])


def budget_width(worst: float, current: float = BUDGET_CURRENT) -> float:
    # unstacked width whose off current fills the plan's allowance
    if not worst > 0:
        raise LeakageError(f"an off current of {worst!r} A/um sets no width")
    return current / worst * 1e-6
