# Sizing report

import argparse
import sys
from pathlib import Path

from bondpitch.bench.run import BenchError, commit, corner_of, run_many
from bondpitch.sizing import fit, front, leakage
from bondpitch.sizing.front import Sizes, Stage
from bondpitch.sizing.model import SizingError

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "doc" / "sizing_report.md"
BUILD = ROOT / "build" / "sizing"
WORKERS = 2
DEVICE_N, DEVICE_P = "hv_nmos_l0.45", "hv_pmos_l0.45"
CORNER = "tt"
UNIT_INTERVAL = 1e-9
# upper H-bridge switch of the driver and the buffer chain's stage effort
SWITCH_WIDTH = 320e-6
STAGE_EFFORT = 3.6
FIRST_WIDTH = 1e-6

STAGES = (
    Stage("rx_chain", "Receiver restoring chain", "iovdd inverter of the receiver's restoring chain", 20e-15, 0.2 * UNIT_INTERVAL,
          0.05 * UNIT_INTERVAL,
          "the 20 fF load of row rx_pw, the only load that the plan puts on the receiver's path",
          "a fifth of the 1 ns unit interval of rx_pw at 1 Gb/s"),
    Stage("predrv_first", "Pre-driver first stage", "first stage of the driver's pre-driver", 0.0, 0.2 * UNIT_INTERVAL, 0.0,
          "the second stage's input, with the chain sized by logical effort from a 1 µm NMOS first stage to the "
          "gate of the 320 µm upper H-bridge switch at a stage effort near 3.6",
          "a fifth of the 1 ns unit interval of tx_pw at 1 Gb/s"),
)

FIGURES = (("vm", "V_M", "V", 1, "{:.3f}"), ("gain", "gain at V_M", "", 1, "{:.1f}"),
           ("vil", "V_IL", "V", 1, "{:.3f}"), ("vih", "V_IH", "V", 1, "{:.3f}"),
           ("nml", "NM_L", "V", 1, "{:.3f}"), ("nmh", "NM_H", "V", 1, "{:.3f}"),
           ("tphl", "t_pHL, step input", "ps", 1e12, "{:.1f}"), ("tplh", "t_pLH, step input", "ps", 1e12, "{:.1f}"),
           ("qsc", "short-circuit charge, input rising", "fC", 1e15, "{:.2f}"))


def size_stages(table: fit.Table, vdd: float) -> list[tuple[Stage, Sizes, dict]]:
    n, p = table.find(DEVICE_N, CORNER), table.find(DEVICE_P, CORNER)
    ratio = front.ratio_for_threshold(vdd, n, p, vdd / 2)
    sized = []
    for stage in STAGES:
        notes = {"ratio": ratio}
        if stage.name == "predrv_first":
            wn = FIRST_WIDTH
            wp = front.snap(ratio * wn)
            first = front.input_capacitance(n, p, wn, wp)
            switch = SWITCH_WIDTH * n.cg
            count, effort = front.chain_stages(switch, first, STAGE_EFFORT)
            notes.update(stages=count, effort=effort, switch=switch, first=first)
            load = effort * first
        else:
            wn = front.snap(front.width_for_delay(vdd, n, p, ratio, stage.load, stage.target))
            wp = front.snap(ratio * wn)
            load = stage.load
        sized.append((stage, Sizes(wn, wp, load), notes))
    return sized


def measured(transfer: dict, transient: dict, vdd: float) -> dict:
    figures = front.transfer_figures(transfer["vin"], transfer["vout"], transfer["slope"], vdd)
    figures.update(tphl=transient["tphl"][0], tplh=transient["tplh"][0], qsc=transient["qsc_free"][0],
                   qsc_load=transient["qsc_load"][0], tphl_ramp=transient["tphl_ramp"][0])
    return figures


def stage_section(stage: Stage, sizes: Sizes, notes: dict, model_values: dict, spice: dict) -> list[str]:
    out = [f"### {stage.heading}", "",
           f"The {stage.title} drives {sizes.load * 1e15:.1f} fF, {stage.load_source}. Its input transition time is "
           f"{stage.transition * 1e12:.0f} ps, {stage.transition_source}."]
    if stage.name == "predrv_first":
        out[-1] += (f" The switch gate is {notes['switch'] * 1e15:.0f} fF and the first stage's input "
                    f"{notes['first'] * 1e15:.2f} fF, so the chain takes {notes['stages']} stages at an effort of "
                    f"{notes['effort']:.2f} each, and the first stage drives that effort times its own input.")
    else:
        out[-1] += f" Wn is chosen for a t_pHL of {stage.target * 1e12:.0f} ps at that load."
    out += ["", f"Wp/Wn is {notes['ratio']:.3f} for V_M at half the supply, so Wn is {sizes.wn * 1e6:.2f} µm and "
            f"Wp {sizes.wp * 1e6:.2f} µm, both 0.45 µm long.", "",
            "| figure | model | ngspice | model error |", "|---|---|---|---|"]
    for key, label, unit, scale, form in FIGURES:
        error = front.relative_error(model_values[key], spice[key])
        text = f"{label} ({unit})" if unit else label
        out.append(f"| {text} | {form.format(model_values[key] * scale)} | {form.format(spice[key] * scale)} | "
                   f"{error * 100:+.1f} % |")
    out += ["", f"With the stage load on the output, ngspice gives a short-circuit charge of "
            f"{spice['qsc_load'] * 1e15:.2f} fC and a t_pHL of {spice['tphl_ramp'] * 1e12:.1f} ps at the "
            f"{stage.transition * 1e12:.0f} ps ramp.", ""]
    return out


def fits_section(table: fit.Table) -> list[str]:
    out = ["| device | corner | k' (µA/V²) | V_T (V) | λ (1/V) | n | C_g (fF/µm) | rms error |",
           "|---|---|---|---|---|---|---|---|"]
    for each in table.fits:
        out.append(f"| {each.device} | {each.corner} | {each.kp * 1e6:.2f} | {each.vt:.3f} | {each.lam:.4f} | "
                   f"{each.n:.3f} | {each.cg * 1e9:.3f} | {each.rms:.3f} |")
    return out


def leakage_section(rows: list[leakage.Off]) -> list[str]:
    out = ["| device | L (µm) | corner | supply (V) | alone (nA/µm) | stacked (nA/µm) | stack ratio | "
           "model, alone (nA/µm) | model error |", "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        alone, stacked, estimate = (value * 1e9 for value in row.per_um)
        kind = row.device.model.removeprefix("sg13_")
        out.append(f"| {kind} | {row.device.length * 1e6:g} | {row.where} | {row.supply:g} | "
                   f"{alone:.4g} | {stacked:.4g} | {alone / stacked:.1f} | {estimate:.4g} | "
                   f"{front.relative_error(row.estimate, row.alone) * 100:+.0f} % |")
    return out


def write(sized, model_values, spice, table, rows, vdd, revision, started, command) -> str:
    worst = leakage.worst_off(rows)
    worst_per_um = worst.per_um[0]
    width = leakage.budget_width(worst_per_um)
    longer = leakage.worst_off(rows, length=max(each.length for each in leakage.DEVICES if each.domain == "vdd"))
    plan_per_um = leakage.BUDGET_CURRENT / leakage.BUDGET_WIDTH * 1e-6
    verdict = ("confirm the plan's budget" if width >= leakage.BUDGET_WIDTH else
               "change the plan's budget")
    run = f"`{command}` at commit {revision}, {started}"
    out = ["<!-- Generated by python -m bondpitch.sizing.report (make sizing). Never edit it by hand. -->", "",
           "# Sizing report", "",
           "The sizing front end seeds the widths of the receiver's restoring chain and of the driver's pre-driver "
           "from the long-channel inverter model of \"What is a CMOS inverter? Derivation and implementation of the "
           "transfer characteristic, noise margins and power consumption\" (sections on the transfer "
           "characteristic, the switching threshold, the noise margins, the short-circuit current and the "
           "propagation delay), with k, V_T and λ fitted to the kit's models. ngspice on the same sizes decides, "
           "and this report gives the model's error against it. The error is reported, never gated.", "",
           "The report runs on schematic netlists. The receiver and the driver are not built yet, so each stage "
           "is a lone inverter that the front end writes at its chosen sizes, with sg13_hv devices 0.45 µm long on "
           f"iovdd at {vdd:g} V, tt, 25 °C. Once the cells are built, the same "
           "report runs on their extracted netlists.", "",
           f"Every figure below was made by {run}, from the fits of `{table.command}` at commit {table.commit}, "
           f"{table.utc}.", "",
           "## Stages", ""]
    out += ["The model's V_M and gain are its closed forms (V_M leaves out λ, the gain keeps it), its noise "
            "margins come from the slope −1 points of its transfer characteristic, its delays are the two-part "
            "closed form for a step input, and its short-circuit charge is Veendrick's for an output that follows "
            "the input. The closed forms count only the stage load, while ngspice also sees the stage's own drain and "
            "gate-drain capacitance. ngspice reads V_M, the gain and the slope −1 points from a DC sweep of 3301 points, the "
            "delays from a 1 ps input step into the stage load, and the short-circuit charge as the PMOS channel "
            "charge of an unloaded copy while the input ramps up.", ""]
    for (stage, sizes, notes) in sized:
        out += stage_section(stage, sizes, notes, model_values[stage.name], spice[stage.name])
    out += ["## Leakage", "",
            "Each device is 5 µm wide, with its gate on its source, across its domain's supply at the corner "
            "(vdd for sg13_lv, iovdd for sg13_hv). The stacked pair has two such devices in series, both off, with "
            "the body of each on its rail. The model's estimate is the subthreshold current at V_GS = 0 from a fit "
            "of the same corner and temperature (slope factor and I_0 below threshold at the typical supply). "
            "It leaves out every off current that is not subthreshold conduction, and the shift of the threshold "
            "between the typical supply of the fit and the corner's supply. The model has no stack term.", ""]
    out += leakage_section(rows)
    out += ["", "### Off-width budget", "",
            f"The plan allows 40 µm of unstacked off sg13_lv width a cell, from about "
            f"{plan_per_um * 1e9:.0f} nA/µm at ff and 125 °C, that is {leakage.BUDGET_CURRENT * 1e9:.0f} nA a cell. "
            f"The leakiest unstacked sg13_lv device in these runs is {worst.device.model} at "
            f"{worst.device.length * 1e6:g} µm, the cells' length, at {worst.where}, with "
            f"{worst_per_um * 1e9:.3g} nA/µm at {worst.supply:g} V. The same {leakage.BUDGET_CURRENT * 1e9:.0f} nA "
            f"then allows {width * 1e6:.0f} µm, so the runs {verdict}"]
    if width >= leakage.BUDGET_WIDTH:
        out[-1] += (f". The plan's {plan_per_um * 1e9:.0f} nA/µm lies "
                    f"{(plan_per_um / worst_per_um - 1) * 100:.0f} % above the simulated figure.")
    else:
        out[-1] += f", to {int(width * 1e6)} µm of unstacked off sg13_lv width a cell."
    longer_per_um = longer.per_um[0]
    ratios = [row.alone / row.stacked for row in rows]
    out += ["", f"Note that a longer sg13_lv device is no cure. {longer.device.model} at "
            f"{longer.device.length * 1e6:g} µm leaks {longer_per_um * 1e9:.3g} nA/µm at {longer.where}, "
            f"{longer_per_um / worst.per_um[0]:.1f} times the worst device at 0.13 µm, so off width drawn at that "
            f"length must be counted at its own figure ({leakage.budget_width(longer_per_um) * 1e6:.0f} µm for the "
            f"same current). Stacking two devices divides the off current by {min(ratios):.1f} to "
            f"{max(ratios):.1f} in the rows above."]
    out += ["", "## Fits", "",
            "k' is k per square (k = k' W/L at the fitted length), fitted with V_T over the saturated points at "
            "least 0.1 V above threshold. λ is the median over those gate voltages of each output curve's slope "
            "over its intercept. n comes from the steepest run of the current below threshold at the full drain "
            "voltage, and C_g is the gate capacitance a µm of width, the mean at the low, middle and high input of "
            "an inverter. The rms error is the relative error of the square law over the fitted points. Every "
            "device is 5 µm wide and fitted at 25 °C, on sweeps to the typical supplies (1.2 V for sg13_lv, 3.3 V "
            "for sg13_hv).", ""]
    out += fits_section(table)
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bondpitch.sizing.report")
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--fits", type=Path, default=fit.FITS)
    parser.add_argument("--root", type=Path, default=BUILD)
    parser.add_argument("-j", "--jobs", type=int, default=WORKERS)
    options = parser.parse_args(argv)
    command = "python -m bondpitch.sizing.report" + "".join(f" {word}" for word in (argv or sys.argv[1:]))

    try:
        revision, started = commit(), fit.now()
        table = fit.read_table(options.fits)
        corner = corner_of(CORNER)
        vdd = corner.vddio
        n, p = table.find(DEVICE_N, CORNER), table.find(DEVICE_P, CORNER)

        # size each stage and take the model's figures
        sized = size_stages(table, vdd)
        model_values = {stage.name: front.model_figures(vdd, n, p, sizes, stage.transition)
                        for stage, sizes, _ in sized}
        for stage, sizes, _ in sized:
            print(f"sizing: {stage.name}: Wn {sizes.wn * 1e6:.2f} um, Wp {sizes.wp * 1e6:.2f} um, "
                  f"load {sizes.load * 1e15:.2f} fF", flush=True)

        # stage runs, then the leakage sweeps and fixtures
        jobs = []
        for stage, sizes, _ in sized:
            jobs += front.stage_jobs(stage, n, p, sizes, corner, options.root)
        conditions = [corner_of(name) for name in leakage.CONDITIONS]
        supplies = fit.nominal_supplies()
        for condition in conditions:
            jobs.append(fit.sweep_job(leakage.DEVICES, condition, options.root / "leakage_fits", supplies))
            jobs.append(leakage.off_job(leakage.DEVICES, condition, options.root / "leakage"))
        print(f"sizing: {len(jobs)} ngspice runs", flush=True)
        results = run_many(jobs, options.jobs, progress=True)

        spice = {}
        for index, (stage, _, _) in enumerate(sized):
            spice[stage.name] = measured(results[2 * index], results[2 * index + 1], vdd)
        rows = []
        for index, condition in enumerate(conditions):
            sweep, off = results[2 * len(sized) + 2 * index], results[2 * len(sized) + 2 * index + 1]
            fits = [fit.fit_device(each, data, caps, condition.label) for each, (data, caps)
                    in zip(leakage.DEVICES, fit.sweeps_of(sweep, leakage.DEVICES, supplies, condition.temp))]
            rows += leakage.off_currents(off, leakage.DEVICES, fits, condition)
        text = write(sized, model_values, spice, table, rows, vdd, revision, started, command)
    except (BenchError, SizingError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    print(text)
    print(f"sizing: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
