# Driver common-mode budget

import argparse
import math
import re
import sys
import time
from pathlib import Path

from bondpitch.bench import budget, cmloop
from bondpitch.bench.budget import BudgetError, Design, Instance, Plan, Spread
from bondpitch.bench.run import CORNERS, BenchError, Job, commit, exact, kit_root, run, run_many, sample_jobs

ROOT = budget.ROOT
CELL = "bp_lvds_tx"
DECK = ROOT / "benches" / "tx_cm.sp"
CELL_NETLIST = ROOT / "build" / CELL / f"{CELL}.spice"
BIAS_NETLIST = ROOT / "build" / "bp_bias" / "bp_bias.spice"
GROUPS = ROOT / "cells" / CELL / "budget.toml"
TABLE = ROOT / "cells" / CELL / "budget.md"
FIGURES = ("vos_v", "vod_mv", "tail_ma")
HANDS = ("copy", "resistor")
RAILS = ("iovdd", "iovss")
SAMPLES = 30
# all-on samples run again with the transient operating point, and the largest differences they may show
CHECKS = 2
CHECK_VOS_V = 1e-4
CHECK_VOD_MV = 0.1
CHECK_TAIL = 1e-3
# every sample's tail within this fraction of the nominal, or the node sets found another state
TAIL_BAND = 0.2
# The hand figures leave out the cascodes, the mobility and size terms of the pair and loads, and the loop's
# finite gain.
FACTOR = 1.5


# Node sets

def read_nodes(path: Path) -> dict[str, float]:
    # node voltages of the nominal run, device-internal nodes and branch currents left out
    if not path.is_file():
        raise BudgetError(f"the nominal run wrote no {path}")
    nodes = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BudgetError(f"{path}: garbled node line: {line.strip()}")
        name, value = match.groups()
        if "#" in name:
            continue
        try:
            nodes[name.lower()] = float(value)
        except ValueError:
            raise BudgetError(f"{path}: garbled node value: {line.strip()}") from None
    for needed in ("padp", "padn"):
        if needed not in nodes:
            raise BudgetError(f"{path} has no voltage of {needed}")
    return nodes


def seeded_deck(deck_text: str, nodes: dict[str, float]) -> str:
    # the deck with its transient operating point replaced by node sets
    lines = deck_text.splitlines()
    control = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".control")]
    optran = [index for index, line in enumerate(lines) if line.strip().lower().startswith("optran")]
    if len(control) != 1 or len(optran) != 1 or optran[0] < control[0]:
        raise BudgetError(f"the deck wants one .control and one optran line inside it, not {len(control)} and "
                          f"{len(optran)}")
    del lines[optran[0]]
    sets = [f".nodeset v({name})={exact(value)}" for name, value in sorted(nodes.items())]
    lines[control[0]:control[0]] = sets
    return "\n".join(lines) + "\n"


def point_deck(deck_text: str, dut: str, instances: list[Instance]) -> str:
    # the deck with the gm and drain current of each named device printed after its figures
    lines = []
    for instance in instances:
        for quantity in ("gm", "ids"):
            figure = f"{quantity}_{instance.name.removeprefix('x')}"
            lines.append(f"let {figure} = abs(@n.{dut}.{instance.name}.n{instance.model}[{quantity}])")
            lines.append(f'echo "{figure} = $&{figure}"')
    if deck_text.count("\n.endc") != 1:
        raise BudgetError("the deck has no single .endc to add the operating point lines before")
    return deck_text.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc")


# Hand figures

def rppd_sigma(instance: Instance, kit: Path) -> float:
    # relative sigma of one rppd segment, as the kit's R3 card draws sheet, width and length
    path = kit / "libs.tech/ngspice/models/resistors_mod_mismatch.lib"
    if not path.is_file():
        raise BudgetError(f"the kit has no {path}")
    block = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", path.read_text(encoding="latin-1"), re.M | re.S | re.I)
    if not block:
        raise BudgetError(f"{path} has no subcircuit rppd")
    values = {}
    for name in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", block.group(1))
        if not match:
            raise BudgetError(f"{path} has no {name} for rppd")
        values[name] = float(match.group(1))
    offset = re.search(r"\bweff\s*=\s*w\s*\+\s*([-+0-9.eE]+)", block.group(1))
    if not offset or "sw_mmgeo" in block.group(1):
        raise BudgetError(f"{path} no longer draws rppd mismatch on weff = w + offset and drawn geometry")
    if instance.model != "rppd":
        raise BudgetError(f"{instance.name} is {instance.model}, not rppd")
    width = (budget.length_m(instance.params.get("w", ""), instance.name) + float(offset.group(1))) * 1e6
    length = budget.length_m(instance.params.get("l", ""), instance.name) * 1e6
    count = float(instance.params.get("m", "1"))
    # r3_cmc: sheet in % over sqrt(m w l), width and length in um over sqrt(m l) and sqrt(m w)
    sheet = values["smm_rsh"] / 100 / math.sqrt(count * width * length)
    narrow = values["smm_w"] / math.sqrt(count * length) / width
    short = values["smm_l"] / math.sqrt(count * width) / length
    return math.sqrt(sheet ** 2 + narrow ** 2 + short ** 2)


def series_sigma(segments: list[tuple[float, float]]) -> float:
    # relative sigma of resistors in series, from (resistance, relative sigma) of each
    if not segments:
        raise BudgetError("no resistor to take a sigma of")
    total = sum(resistance for resistance, _ in segments)
    if total <= 0:
        raise BudgetError(f"a series resistance of {total:g} ohm is no resistor")
    return math.sqrt(sum((resistance * sigma) ** 2 for resistance, sigma in segments)) / total


def copy_sigma(devices: list[tuple[float, float, float]]) -> float:
    # relative sigma of a copied current, from (gm / I, sigma Vt, relative sigma of beta) of each source device
    if not devices:
        raise BudgetError("no source device to take a sigma of")
    total = 0.0
    for ratio, sigma, mobility in devices:
        if ratio <= 0:
            raise BudgetError(f"a gm / I of {ratio:g} per V is no operating point")
        total += (ratio * sigma) ** 2 + mobility ** 2
    return math.sqrt(total)


def source_devices(design: Design, names: list[str]) -> list[str]:
    # the MOS devices of a copy group with the source on a rail, so not the cascodes
    found = []
    for line in budget.logical_lines(design.netlist_text):
        instance = budget.instance_of(line)
        if instance is None or instance.name not in names or instance.model not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            continue
        if line.split()[3].lower() in RAILS:
            found.append(instance.name)
    if not found:
        raise BudgetError(f"no device of {', '.join(names)} has its source on {' or '.join(RAILS)}")
    return sorted(found)


def hands(design: Design, plan: Plan, kit: Path, point: dict, vos: float) -> dict[str, float]:
    # hand figure of sigma vos in mV for each group that has one
    def operating(name: str) -> tuple[float, float]:
        key = name.removeprefix("x")
        return point[f"gm_{key}"][0], point[f"ids_{key}"][0]

    pair = sorted(design.members(plan.pair))
    loads = sorted(design.members(plan.loads))
    pair_sides = [(budget.sigma_vt(design.instances[name], kit), operating(name)[0]) for name in pair]
    load_sides = [(budget.sigma_vt(design.instances[name], kit), operating(name)[0]) for name in loads]
    silent = [(0.0, gm) for _, gm in pair_sides]
    found = {
        plan.pair: budget.pelgrom_offset_mv(pair_sides, [(0.0, gm) for _, gm in load_sides]),
        plan.loads: budget.pelgrom_offset_mv(silent, load_sides),
        budget.PAIR_AND_LOADS: budget.pelgrom_offset_mv(pair_sides, load_sides),
    }
    for group in plan.groups:
        members = sorted(design.members(group.name))
        if group.hand == "copy":
            devices = []
            for name in source_devices(design, members):
                instance = design.instances[name]
                gm, current = operating(name)
                width = budget.length_m(instance.params["w"], name)
                length = budget.length_m(instance.params["l"], name)
                count = float(instance.params.get("m", "1"))
                beta = math.sqrt((budget.factuo_mm(kit, instance.model) / math.sqrt(count * width * length * 1e12)) ** 2
                                 + (budget.size_mm(kit, instance.model, "dw") / width) ** 2
                                 + (budget.size_mm(kit, instance.model, "dl") / length) ** 2)
                devices.append((gm / current, budget.sigma_vt(instance, kit), beta))
            found[group.name] = vos * copy_sigma(devices) * 1e3
        elif group.hand == "resistor":
            segments = []
            for name in members:
                instance = design.instances[name]
                length = budget.length_m(instance.params.get("l", ""), name)
                width = budget.length_m(instance.params.get("w", ""), name)
                segments.append((length / width, rppd_sigma(instance, kit)))
            found[group.name] = vos * series_sigma(segments) * 1e3
    return found


def hand_devices(design: Design, plan: Plan) -> list[Instance]:
    names = set(design.members(plan.pair, plan.loads))
    for group in plan.groups:
        if group.hand == "copy":
            names |= set(source_devices(design, sorted(design.members(group.name))))
    return [design.instances[name] for name in sorted(names)]


# Checks

def comparisons(plan: Plan, hand: dict[str, float], spreads: dict[str, Spread], vos: float) -> list[tuple]:
    # (set, figure, samples, hand, unit) of every hand figure, the tail group's relative to its mean
    found = [(name, "σ vos", spreads[name].sigma["vos_v"] * 1e3, figure, "mV") for name, figure in hand.items()]
    if plan.tail:
        relative = hand[plan.tail] / (vos * 1e3)
        each = spreads[plan.tail]
        for figure, label in (("tail_ma", "σ / mean tail"), ("vod_mv", "σ / mean vod")):
            found.append((plan.tail, label, each.sigma[figure] / each.mean[figure], relative, ""))
    return found


def misses(found: list[tuple], factor: float = FACTOR) -> list[str]:
    return [f"{name} {label}" for name, label, simulated, figure, _ in found
            if not budget.within_factor(simulated, figure, factor)]


def check_samples(seeded: list[dict], transient: list[dict]) -> list[str]:
    # differences between the seeded samples and the same samples from the transient operating point
    faults = []
    limits = {"vos_v": CHECK_VOS_V, "vod_mv": CHECK_VOD_MV}
    for number, (fast, slow) in enumerate(zip(seeded, transient), start=1):
        for name in FIGURES:
            if len(fast.get(name, [])) != 1 or len(slow.get(name, [])) != 1:
                raise BudgetError(f"sample {number} printed {name} not exactly once")
            difference = abs(fast[name][0] - slow[name][0])
            limit = limits.get(name, CHECK_TAIL * abs(slow[name][0]))
            if difference > limit:
                faults.append(f"sample {number} {name}: {fast[name][0]:.6g} seeded, {slow[name][0]:.6g} transient")
    return faults


def judge(name: str, alike: bool, acts: bool, still: bool) -> None:
    # a group marked still must leave every figure alone, and any other group must move one
    if still and not alike:
        raise BudgetError(f"{name} is marked still, but its samples differ")
    if alike and acts and not still:
        raise BudgetError(f"{name}: every sample read the same, so mismatch did not act")


def outside_band(results: list[dict], nominal: float) -> list[int]:
    # samples whose tail left the band around the nominal
    return [number for number, figures in enumerate(results, start=1)
            if abs(figures["tail_ma"][0] - nominal) > TAIL_BAND * nominal]


# Table

def table(rows: list[tuple[str, str, Spread, float | None]], all_on: Spread, pair_and_loads: tuple[Spread, float],
          found: list[tuple], samples: int, command: str, revision: str, seconds: float, check: str) -> str:
    top = budget.largest({name: each.sigma["vos_v"] for name, _, each, _ in rows})
    out = [f"# {CELL} common-mode budget", "",
           f"This file was generated by `{command}` at commit {revision}. Do not edit it. Every figure is the "
           f"spread over {samples} mismatch samples of `benches/tx_cm.sp` at tt, 25 °C, iovdd 3.3 V, `c2p` high, "
           f"seeds 1 to {samples}, on the schematic netlists of the driver and the bias cell. Each group row has "
           "mismatch on in that group only. The hand figure is σ of the common mode from the kit's mismatch "
           "parameters at the nominal operating point.", "",
           "| group | instances | σ vos (mV) | hand (mV) | σ vod (mV) | σ tail (µA) |",
           "|---|---|---|---|---|---|"]

    def line(name, patterns, each, hand):
        shown = "" if hand is None else f"{hand:.2f}"
        return (f"| {name} | {patterns} | {each.sigma['vos_v'] * 1e3:.2f} | {shown} | "
                f"{each.sigma['vod_mv']:.2f} | {each.sigma['tail_ma'] * 1e3:.2f} |")

    for name, patterns, each, hand in rows:
        out.append(line(f"{name}, largest" if name == top else name, patterns, each, hand))
    rss = {name: budget.root_sum_square([each.sigma[name] for _, _, each, _ in rows]) for name in FIGURES}
    out.append(f"| root sum of squares of the groups | | {rss['vos_v'] * 1e3:.2f} | | {rss['vod_mv']:.2f} | "
               f"{rss['tail_ma'] * 1e3:.2f} |")
    out.append(line(budget.ALL_ON, "", all_on, None))
    out.append(line(budget.PAIR_AND_LOADS, "", *pair_and_loads))
    low = all_on.mean["vos_v"] - 3 * all_on.sigma["vos_v"]
    high = all_on.mean["vos_v"] + 3 * all_on.sigma["vos_v"]
    out += ["", f"With every instance on, the common mode is {all_on.mean['vos_v']:.4f} V ± "
            f"{3 * all_on.sigma['vos_v'] * 1e3:.1f} mV at 3σ ({low:.4f} to {high:.4f} V), the swing "
            f"{all_on.mean['vod_mv']:.1f} mV and the tail {all_on.mean['tail_ma']:.3f} mA on average.", "",
            f"Each sample took {seconds:.1f} s on one core. {check}", "",
            f"Every hand figure is held within a factor of {FACTOR:g} of its samples.", "",
            "| set | figure | samples | hand | ratio |", "|---|---|---|---|---|"]
    for name, label, simulated, figure, unit in found:
        shown = (f"{simulated:.2f} {unit}", f"{figure:.2f} {unit}") if unit else (f"{simulated:.5f}", f"{figure:.5f}")
        out.append(f"| {name} | {label} | {shown[0]} | {shown[1]} | {simulated / figure:.2f} |")
    return "\n".join(out) + "\n"


# Run

def joined_design(plan: Plan, root: Path, cell: Path = CELL_NETLIST, bias: Path = BIAS_NETLIST) -> Design:
    # join the two schematic netlists as the loop-gain run does
    for path in (cell, bias):
        if not path.is_file():
            raise BudgetError(f"{path} is missing; run make library first")
    root.mkdir(parents=True, exist_ok=True)
    netlist = root / "tx_fixture.spice"
    netlist.write_text(f"* {CELL} and bp_bias, joined by bondpitch.bench.tx_budget\n" + cmloop.fixture(cell, bias))
    return budget.read_design(netlist, plan, DECK, CELL)


def nominal_run(design: Design, plan: Plan, root: Path) -> tuple[dict, dict[str, float]]:
    # the transient operating point without mismatch, with the gm and current of the hand figures' devices
    measured = hand_devices(design, plan)
    folder = root / "nominal"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK.name
    deck.write_text(point_deck(design.deck_text, budget.dut_name(design.deck_text, CELL), measured))
    expect = {f"{quantity}_{each.name.removeprefix('x')}": 1 for each in measured for quantity in ("gm", "ids")}
    expect.update({name: 1 for name in FIGURES})
    print(f"tx_budget: nominal operating point on {design.netlist}", flush=True)
    job = Job(deck, CORNERS["tt"], design.netlist, {}, expect, folder / "runs")
    point = run(job)
    for each in measured:
        key = each.name.removeprefix("x")
        print(f"{each.name}: gm {point[f'gm_{key}'][0] * 1e6:.3f} uS, id {point[f'ids_{key}'][0] * 1e6:.3f} uA")
    return point, read_nodes(job.folder / "nodes.txt")


def sample_set(design: Design, name: str, on: set[str] | None, nodes: dict[str, float], root: Path,
               samples: int) -> list[Job]:
    # write the seeded variant with mismatch on only in on (every instance when None) and its sample jobs
    folder = root / budget.slug(name)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text, deck_text = design.netlist_text, design.deck_text
    if on is not None:
        project = set(budget.subcircuits(budget.logical_lines(netlist_text)))
        deck_text = budget.deck_variant(deck_text, on, CELL, project)
        netlist_text, deck_text = budget.private_copies(netlist_text, deck_text, on, CELL)
        netlist_text = budget.netlist_variant(netlist_text, on, CELL)
    netlist, deck = folder / design.netlist.name, folder / DECK.name
    netlist.write_text(netlist_text)
    deck.write_text(seeded_deck(deck_text, nodes))
    expect = {figure: 1 for figure in FIGURES}
    return sample_jobs(Job(deck, CORNERS["tt"], netlist, {}, expect, folder / "runs"), samples)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bondpitch.bench.tx_budget")
    parser.add_argument("--groups", type=Path, default=GROUPS)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--root", type=Path, default=ROOT / "build" / "tx_budget")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    options = parser.parse_args(argv)
    command = "python -m bondpitch.bench.tx_budget" + "".join(f" {word}" for word in (argv or sys.argv[1:]))

    try:
        if options.samples < max(2, CHECKS):
            raise BudgetError(f"the budget needs {max(2, CHECKS)} samples or more, not {options.samples}")
        kit = kit_root()
        plan = budget.read_plan(options.groups, HANDS)
        if plan.tail and next(group for group in plan.groups if group.name == plan.tail).hand != "copy":
            raise BudgetError(f"[pelgrom] tail = {plan.tail!r} is no group with hand = \"copy\"")
        revision = commit()

        design = joined_design(plan, options.root)
        capable = budget.mismatch_models(kit) | set(budget.subcircuits(budget.logical_lines(design.netlist_text)))
        point, nodes = nominal_run(design, plan, options.root)

        # one seeded set of samples with every instance on, one a group, one for the pair and loads together
        sets = [(budget.ALL_ON, None)] + [(group.name, design.members(group.name)) for group in plan.groups]
        sets.append((budget.PAIR_AND_LOADS, design.members(plan.pair, plan.loads)))
        jobs, spans = [], []
        for name, on in sets:
            start = len(jobs)
            jobs += sample_set(design, name, on, nodes, options.root, options.samples)
            spans.append((name, on, start, len(jobs)))
        expect = {name: 1 for name in FIGURES}
        checks = sample_jobs(Job(DECK, CORNERS["tt"], design.netlist, {}, expect, options.root / "transient"), CHECKS)

        print(f"tx_budget: {len(jobs)} seeded runs in {len(sets)} sets of {options.samples} samples, then "
              f"{len(checks)} with the transient operating point", flush=True)
        began = time.monotonic()
        results = run_many(jobs, options.jobs, progress=True)
        seconds = (time.monotonic() - began) / len(jobs) * min(options.jobs, len(jobs))
        transient = run_many(checks, options.jobs, progress=True)

        # compare the seeded samples with the transient ones
        faults = check_samples(results[:CHECKS], transient)
        if faults:
            raise BudgetError("the seeded samples differ from the transient ones: " + "; ".join(faults))
        apart = max(abs(fast["vos_v"][0] - slow["vos_v"][0]) for fast, slow in zip(results, transient))
        check = (f"Samples 1 to {CHECKS} with every instance on ran again with the transient operating point, "
                 f"and differed by at most {apart * 1e6:.1f} µV in the common mode.")

        # spread of each set, refusing a set whose mismatch did not act or that left the nominal state
        still = {group.name for group in plan.groups if group.still}
        spreads = {}
        for name, on, start, end in spans:
            away = outside_band(results[start:end], point["tail_ma"][0])
            if away:
                raise BudgetError(f"{name}: samples {', '.join(map(str, away))} have a tail more than "
                                  f"{TAIL_BAND:.0%} from the nominal {point['tail_ma'][0]:.3f} mA")
            each = budget.spreads(results[start:end], FIGURES)
            acts = any(design.instances[held].model in capable for held in (design.instances if on is None else on))
            judge(name, each.alike, acts, name in still)
            spreads[name] = (each, acts)
        hand = hands(design, plan, kit, point, point["vos_v"][0])
        found = comparisons(plan, hand, {name: each for name, (each, _) in spreads.items()}, point["vos_v"][0])
    except (BenchError, OSError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    # print and write the table
    rows = []
    for group in plan.groups:
        each, acts = spreads[group.name]
        patterns = ", ".join(f"`{pattern}`" for pattern in group.patterns)
        if not acts:
            patterns += " (no mismatch in the kit's models)"
        elif group.still:
            patterns += " (no DC path, every sample alike)"
        rows.append((group.name, patterns, each, hand.get(group.name)))
    pair_and_loads = (spreads[budget.PAIR_AND_LOADS][0], hand[budget.PAIR_AND_LOADS])
    text = table(rows, spreads[budget.ALL_ON][0], pair_and_loads, found, options.samples, command, revision, seconds,
                 check)
    print(text)
    options.table.write_text(text)
    print(f"tx_budget: wrote {options.table}")

    # hold every hand figure against its samples
    missed = misses(found)
    if missed:
        print(f"FAIL: not within a factor of {FACTOR:g} of the hand figure: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
