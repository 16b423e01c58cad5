# Sizing front end

import math
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from bondpitch.bench.run import BenchError, Corner, Job
from bondpitch.sizing import model
from bondpitch.sizing.fit import Fit

GRID = Decimal("0.01")
FINGER_MAX = Decimal("10")
# ratio search window of Wp / Wn
RATIO_LOW, RATIO_HIGH = 0.05, 50.0
# input sweep of the transfer characteristic, in points over the supply
TRANSFER_POINTS = 3301
# transient timing in s: the input rises at EDGE_AT and falls at FALL_AT, the step copy's edges take STEP
EDGE_AT = 0.5e-9
FALL_AT = 4.0e-9
STOP = 8.0e-9
STEP = 1e-12
MAX_STEP = 1e-12


class FrontError(BenchError):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    heading: str
    title: str
    load: float
    transition: float
    target: float
    load_source: str
    transition_source: str


@dataclass(frozen=True)
class Sizes:
    wn: float
    wp: float
    load: float

    @property
    def ratio(self) -> float:
        return self.wp / self.wn


def snap(width: float) -> float:
    # round a width up onto the 0.01 um grid that the stick compactor takes
    if not width > 0:
        raise FrontError(f"a width of {width!r} m is no device")
    micro = (Decimal(repr(width * 1e6)) / GRID).to_integral_value(ROUND_CEILING) * GRID
    return float(micro) * 1e-6


def fingers(width: float) -> int:
    return int((Decimal(repr(round(width * 1e6, 6))) / FINGER_MAX).to_integral_value(ROUND_CEILING))


# Sizing

def threshold_at(vdd: float, n: Fit, p: Fit, ratio: float) -> float:
    unit = 1e-6
    return model.switching_threshold(vdd, n.mos(unit), p.mos(ratio * unit))


def ratio_for_threshold(vdd: float, n: Fit, p: Fit, target: float) -> float:
    # Wp / Wn that puts the closed-form V_M at the target
    low, high = threshold_at(vdd, n, p, RATIO_LOW) - target, threshold_at(vdd, n, p, RATIO_HIGH) - target
    if low * high > 0:
        raise FrontError(f"no Wp/Wn between {RATIO_LOW} and {RATIO_HIGH} puts V_M at {target} V "
                         f"(V_M runs from {low + target:.3f} to {high + target:.3f} V)")
    return brentq(lambda ratio: threshold_at(vdd, n, p, ratio) - target, RATIO_LOW, RATIO_HIGH, xtol=1e-9)


def width_for_delay(vdd: float, n: Fit, p: Fit, ratio: float, load: float, target: float) -> float:
    # t_pHL falls as 1 / Wn at a fixed load, so one evaluation at 1 um scales to the target
    if not target > 0:
        raise FrontError(f"a target delay of {target!r} s is no target")
    unit = 1e-6
    return unit * model.t_phl(vdd, n.mos(unit), p.mos(ratio * unit), load) / target


def input_capacitance(n: Fit, p: Fit, wn: float, wp: float) -> float:
    return wn * n.cg + wp * p.cg


def chain_stages(total: float, first: float, effort: float) -> tuple[int, float]:
    # whole number of stages nearest to the effort, and the effort per stage that it gives
    if not (total > first > 0 and effort > 1):
        raise FrontError(f"a chain from {first!r} F to {total!r} F at effort {effort!r} cannot be built")
    count = max(1, round(math.log(total / first) / math.log(effort)))
    return count, (total / first) ** (1 / count)


def model_figures(vdd: float, n: Fit, p: Fit, sizes: Sizes, transition: float) -> dict[str, float]:
    mos_n, mos_p = n.mos(sizes.wn), p.mos(sizes.wp)
    margins = model.noise_margins(vdd, mos_n, mos_p)
    return {
        "vm": model.switching_threshold(vdd, mos_n, mos_p),
        "gain": model.gain_at_threshold(vdd, mos_n, mos_p),
        "vil": margins.v_il, "vih": margins.v_ih, "nml": margins.nm_l, "nmh": margins.nm_h,
        "tphl": model.t_phl(vdd, mos_n, mos_p, sizes.load),
        "tplh": model.t_plh(vdd, mos_n, mos_p, sizes.load),
        "qsc": model.short_circuit_charge(vdd, mos_n, mos_p, transition),
    }


# Netlist and decks

def inverter_netlist(n: Fit, p: Fit, sizes: Sizes) -> str:
    def device(name, fit, drain, rail, width):
        return (f"x{name} {drain} in {rail} {rail} {fit.model} w={width * 1e6:.2f}u l={fit.length * 1e6:g}u "
                f"ng={fingers(width)} m=1")

    return "\n".join([
        "* stage inverter at the sizes of the front end",
        ".subckt stage_inverter in out iovdd iovss",
        device("n", n, "out", "iovss", sizes.wn),
        device("p", p, "out", "iovdd", sizes.wp),
        ".ends stage_inverter",
    ]) + "\n"


def transfer_deck() -> str:
    step = 1 / (TRANSFER_POINTS - 1)
    return "\n".join([
        "Stage inverter transfer characteristic",
        "vio iovdd 0 {vddio}",
        "vss iovss 0 0",
        "vsweep sweep 0 0",
        "ein in 0 sweep 0 {vddio}",
        "xdut in out iovdd iovss stage_inverter",
        ".control",
        f"dc vsweep 0 1 {step!r}",
        "let vin = v(in)",
        "let vout = v(out)",
        "* slope in double precision, because the printed output keeps six digits",
        "let slope = deriv(vout)",
        "let points = length(vin)",
        'echo "points = $&points"',
        "let k = 0",
        "while k < points",
        "let value = vin[k]",
        'echo "vin = $&value"',
        "let value = vout[k]",
        'echo "vout = $&value"',
        "let value = slope[k]",
        'echo "slope = $&value"',
        "let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def transient_deck(n: Fit, p: Fit, sizes: Sizes, transition: float) -> str:
    def wave(edge):
        return (f"pwl(0 0 {EDGE_AT:.6g} 0 {EDGE_AT + edge:.6g} {{vddio}} {FALL_AT:.6g} {{vddio}} "
                f"{FALL_AT + edge:.6g} 0 {STOP:.6g} 0)")

    half = "$&half"
    pmos = f"n{p.model}"
    lines = [
        "Stage inverter delay and short-circuit charge",
        "vio iovdd 0 {vddio}",
        "vss iovss 0 0",
        f"vstep in_step 0 {wave(STEP)}",
        f"vramp in_ramp 0 {wave(transition)}",
        "* step input into the stage load, for the delays of the closed form",
        "xstep in_step out_step iovdd iovss stage_inverter",
        f"cstep out_step 0 {sizes.load!r}",
        "* ramp input into the stage load, and into no load as Veendrick's model assumes",
        "xload in_ramp out_load iovdd iovss stage_inverter",
        f"cload out_load 0 {sizes.load!r}",
        "xfree in_ramp out_free iovdd iovss stage_inverter",
        ".control",
        f"save all @n.xload.xp.{pmos}[ids] @n.xfree.xp.{pmos}[ids]",
        f"tran {STEP!r} {STOP!r} 0 {MAX_STEP!r}",
        "let half = v(iovdd)[0] / 2",
        f"meas tran measured_tphl trig v(in_step) val={half} rise=1 targ v(out_step) val={half} fall=1",
        f"meas tran measured_tplh trig v(in_step) val={half} fall=1 targ v(out_step) val={half} rise=1",
        f"meas tran measured_tphl_ramp trig v(in_ramp) val={half} rise=1 targ v(out_load) val={half} fall=1",
        "* PMOS channel charge while the input rises, which leaves out the gate's displacement current",
        f"meas tran measured_qsc_load integ @n.xload.xp.{pmos}[ids] from={EDGE_AT / 2!r} to={FALL_AT - 0.1e-9!r}",
        f"meas tran measured_qsc_free integ @n.xfree.xp.{pmos}[ids] from={EDGE_AT / 2!r} to={FALL_AT - 0.1e-9!r}",
    ]
    for name in ("tphl", "tplh", "tphl_ramp", "qsc_load", "qsc_free"):
        lines += [f"let value = abs(measured_{name})", f'echo "{name} = $&value"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


TRANSFER_EXPECT = {"points": 1, "vin": TRANSFER_POINTS, "vout": TRANSFER_POINTS, "slope": TRANSFER_POINTS}
TRANSIENT_EXPECT = {"tphl": 1, "tplh": 1, "tphl_ramp": 1, "qsc_load": 1, "qsc_free": 1}


def stage_jobs(stage: Stage, n: Fit, p: Fit, sizes: Sizes, corner: Corner, root: Path) -> list[Job]:
    folder = root / stage.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "stage_inverter.spice"
    netlist.write_text(inverter_netlist(n, p, sizes))
    transfer, transient = folder / "stage_transfer.sp", folder / "stage_transient.sp"
    transfer.write_text(transfer_deck())
    transient.write_text(transient_deck(n, p, sizes, stage.transition))
    return [Job(transfer, corner, netlist, expect=TRANSFER_EXPECT, root=folder / "runs"),
            Job(transient, corner, netlist, expect=TRANSIENT_EXPECT, root=folder / "runs")]


# Transfer characteristic

def transfer_figures(vin, vout, slope, vdd: float) -> dict[str, float]:
    # V_M, gain at V_M, the slope -1 points and the noise margins of a swept transfer characteristic
    vin, vout, slope = (np.asarray(each, dtype=float) for each in (vin, vout, slope))
    if vin.ndim != 1 or not vin.shape == vout.shape == slope.shape or len(vin) < 5:
        raise FrontError(f"a transfer characteristic wants three equal lists of five points or more, not "
                         f"{vin.shape}, {vout.shape} and {slope.shape}")
    if np.any(np.diff(vin) <= 0):
        raise FrontError("the input of the transfer characteristic does not rise point by point")
    if not (vout[0] > vdd / 2 > vout[-1]):
        raise FrontError(f"the output runs from {vout[0]:.3f} V to {vout[-1]:.3f} V and never inverts "
                         f"across {vdd / 2:g} V")

    # V_M where the output meets the input
    difference = vout - vin
    cross = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    if len(cross) != 1:
        raise FrontError(f"the output meets the input {len(cross)} times, expected once")
    index = int(cross[0])
    share = difference[index] / (difference[index] - difference[index + 1])
    vm = float(vin[index] + share * (vin[index + 1] - vin[index]))
    gain = float(np.interp(vm, vin, slope))

    # slope -1 on each side of V_M
    steep = slope < -1
    starts = np.flatnonzero(~steep[:-1] & steep[1:])
    ends = np.flatnonzero(steep[:-1] & ~steep[1:])
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < ends[0]:
        raise FrontError(f"the slope passes -1 going down {len(starts)} times and coming back {len(ends)} times, "
                         "expected once each")

    def at_minus_one(index):
        left, right = slope[index] + 1, slope[index + 1] + 1
        return float(vin[index] + left / (left - right) * (vin[index + 1] - vin[index]))

    vil, vih = at_minus_one(int(starts[0])), at_minus_one(int(ends[0]))
    voh, vol = float(vout[0]), float(vout[-1])
    return {"vm": vm, "gain": gain, "vil": vil, "vih": vih, "nml": vil - vol, "nmh": voh - vih}


def relative_error(model_value: float, simulated: float) -> float:
    if simulated == 0:
        raise FrontError("the simulated figure is zero, so the model's error has no scale")
    return (model_value - simulated) / abs(simulated)
