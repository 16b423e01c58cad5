# Bias cell mismatch budget

import argparse
import fnmatch
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from bondpitch.bench.run import (BENCH_FIGURES, CORNERS, BenchError, Job, commit, kit_root, run, run_many,
                                 sample_jobs, spread)

ROOT = Path(__file__).resolve().parents[2]
CELL = "bp_bias"
DECK = ROOT / "benches" / "bias_dc.sp"
NETLIST = ROOT / "build" / CELL / f"{CELL}.spice"
GROUPS = ROOT / "cells" / CELL / "budget.toml"
TABLE = ROOT / "cells" / CELL / "budget.md"
SAMPLES = 30
WORKERS = 2
FIGURES = ("iref_ua", "offset_mv", "vbg_v")
ALL_ON = "every instance"
PAIR_AND_LOADS = "amplifier pair and loads"
# The hand figure leaves out the pair's and loads' mobility and size terms and the loop's finite gain.
PELGROM_FACTOR = 1.5


class BudgetError(BenchError):
    pass


@dataclass(frozen=True)
class Group:
    name: str
    patterns: tuple[str, ...]
    hand: str = ""
    still: bool = False


@dataclass(frozen=True)
class Plan:
    groups: tuple[Group, ...]
    pair: str
    loads: str
    tail: str = ""


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    params: dict = field(hash=False, compare=False)


# Group file

def read_plan(path: Path = GROUPS, hands: tuple[str, ...] = ()) -> Plan:
    if not path.is_file():
        raise BudgetError(f"the group file {path} is missing")
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path} is not readable TOML: {error}") from None

    unknown = set(table) - {"group", "pelgrom"}
    if unknown:
        raise BudgetError(f"{path} has unknown keys {', '.join(sorted(unknown))}")
    entries = table.get("group")
    if not isinstance(entries, list) or not entries:
        raise BudgetError(f"{path} has no [[group]] tables")

    # read each group
    groups = []
    for number, entry in enumerate(entries, start=1):
        where = f"{path} group {number}"
        optional = {"hand", "still"} if hands else set()
        if not isinstance(entry, dict) or not {"name", "instances"} <= set(entry) <= {"name", "instances"} | optional:
            wanted = "name and instances" + (", and hand and still if it has them" if hands else "")
            raise BudgetError(f"{where} wants exactly the keys {wanted}")
        name, patterns, hand, still = entry["name"], entry["instances"], entry.get("hand", ""), entry.get("still", False)
        if hand and hand not in hands:
            raise BudgetError(f"{where} ({name}) has hand = {hand!r}, not one of {', '.join(hands)}")
        if not isinstance(still, bool):
            raise BudgetError(f"{where} ({name}) has still = {still!r}, not true or false")
        if not isinstance(name, str) or not name.strip():
            raise BudgetError(f"{where} has no name")
        if (not isinstance(patterns, list) or not patterns
                or not all(isinstance(pattern, str) and pattern.strip() for pattern in patterns)):
            raise BudgetError(f"{where} ({name}) wants a list of instance patterns")
        if name in (group.name for group in groups) or name in (ALL_ON, PAIR_AND_LOADS):
            raise BudgetError(f"{where} repeats or takes a reserved name: {name}")
        groups.append(Group(name, tuple(pattern.lower() for pattern in patterns), hand, still))

    # name the pair and loads of the hand figure
    # a plan with hand kinds may also name the group whose hand figure is held against the tail
    pelgrom = table.get("pelgrom")
    keys = {"pair", "loads", "tail"} if hands else {"pair", "loads"}
    if not isinstance(pelgrom, dict) or not {"pair", "loads"} <= set(pelgrom) <= keys:
        raise BudgetError(f"{path} wants a [pelgrom] table of exactly pair and loads"
                          + (", and tail if it has one" if hands else ""))
    names = [group.name for group in groups]
    for key in sorted(pelgrom):
        if pelgrom[key] not in names:
            raise BudgetError(f"{path} [pelgrom] {key} = {pelgrom[key]!r} is no group")
    return Plan(tuple(groups), pelgrom["pair"], pelgrom["loads"], pelgrom.get("tail", ""))


# Netlist reading

def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_of(line: str) -> Instance | None:
    tokens = line.split()
    if not tokens or not tokens[0].lower().startswith("x"):
        return None
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 3 or positional != tokens[:len(positional)]:
        raise BudgetError(f"garbled instance line: {line.strip()}")
    params = {}
    for token in tokens[len(positional):]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise BudgetError(f"garbled parameter {token!r} in: {line.strip()}")
        params[key.lower()] = value
    return Instance(tokens[0].lower(), positional[-1].lower(), params)


def subcircuits(lines: list[str]) -> dict[str, tuple[int, int]]:
    # each subcircuit's name with the indices of its .subckt and .ends lines
    found: dict[str, tuple[int, int]] = {}
    start, name = None, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if start is not None or len(words) < 2:
                raise BudgetError(f"garbled or nested subcircuit at: {line.strip()}")
            start, name = index, words[1].lower()
        elif keyword == ".ends":
            if start is None:
                raise BudgetError(f".ends without .subckt at line {index + 1}")
            if name in found:
                raise BudgetError(f"the subcircuit {name} is defined twice")
            found[name] = (start, index)
            start, name = None, None
    if start is not None:
        raise BudgetError(f"the subcircuit {name} has no .ends")
    return found


def cell_instances(text: str, cell: str = CELL) -> list[Instance]:
    lines = logical_lines(text)
    blocks = subcircuits(lines)
    if cell not in blocks:
        raise BudgetError(f"the netlist holds no subcircuit {cell}")
    start, end = blocks[cell]
    return [each for each in map(instance_of, lines[start + 1:end]) if each is not None]


def bench_lines(lines: list[str]) -> list[int]:
    # indices of the deck's instance lines outside .control, the title left out
    indices, inside = [], False
    for index, line in enumerate(lines[1:], start=1):
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word.startswith("x"):
            indices.append(index)
    return indices


def bench_instances(deck_text: str, cell: str = CELL) -> list[Instance]:
    lines = logical_lines(deck_text)
    found = [instance_of(lines[index]) for index in bench_lines(lines)]
    duts = [each for each in found if each.model == cell]
    if len(duts) != 1:
        raise BudgetError(f"the bench places {len(duts)} instances of {cell}, expected one")
    return [each for each in found if each.model != cell]


def dut_name(deck_text: str, cell: str = CELL) -> str:
    lines = logical_lines(deck_text)
    duts = [each for each in (instance_of(lines[index]) for index in bench_lines(lines)) if each.model == cell]
    if len(duts) != 1:
        raise BudgetError(f"the bench places {len(duts)} instances of {cell}, expected one")
    return duts[0].name


# Grouping

def assign(groups: tuple[Group, ...], names: list[str]) -> dict[str, str]:
    # each instance to exactly one group, every pattern used
    owner: dict[str, str] = {}
    used = {(group.name, pattern): False for group in groups for pattern in group.patterns}
    for name in names:
        holders = []
        for group in groups:
            hits = [pattern for pattern in group.patterns if fnmatch.fnmatchcase(name, pattern)]
            for pattern in hits:
                used[(group.name, pattern)] = True
            if hits:
                holders.append(group.name)
        if not holders:
            raise BudgetError(f"the instance {name} is in no group")
        if len(holders) > 1:
            raise BudgetError(f"the instance {name} is in two groups or more: {', '.join(holders)}")
        owner[name] = holders[0]
    idle = [f"{pattern} ({group})" for (group, pattern), hit in used.items() if not hit]
    if idle:
        raise BudgetError(f"patterns that match no instance: {', '.join(idle)}")
    return owner


# Rewrite

def switch_off(line: str) -> str:
    if re.search(r"\bmm_ok\s*=", line, re.IGNORECASE):
        raise BudgetError(f"the line already sets mm_ok: {line.strip()}")
    return f"{line.rstrip()} mm_ok=0"


def netlist_variant(text: str, on: set[str], cell: str = CELL) -> str:
    # mm_ok=0 on every kit device of the cell outside on, and inside the subcircuits that only they place
    lines = logical_lines(text)
    blocks = subcircuits(lines)
    if cell not in blocks:
        raise BudgetError(f"the netlist holds no subcircuit {cell}")
    states: dict[str, set[bool]] = {}

    def visit(name: str, live: bool | None) -> None:
        start, end = blocks[name]
        for index in range(start + 1, end):
            instance = instance_of(lines[index])
            if instance is None:
                continue
            state = (instance.name in on) if live is None else live
            if instance.model in blocks:
                if instance.model == cell or instance.model == name:
                    raise BudgetError(f"{name} places {instance.model} inside itself")
                # visit a subcircuit placed twice only once, so its lines are switched off once
                seen = states.setdefault(instance.model, set())
                if state not in seen:
                    seen.add(state)
                    visit(instance.model, state)
            elif not state:
                lines[index] = switch_off(lines[index])

    visit(cell, None)
    mixed = [name for name, seen in states.items() if len(seen) > 1]
    if mixed:
        raise BudgetError(f"the subcircuits {', '.join(mixed)} are placed with mismatch both on and off")
    return "\n".join(lines) + "\n"


def deck_variant(text: str, on: set[str], cell: str = CELL, project: set[str] = frozenset()) -> str:
    # project subcircuits placed by the deck are left to private_copies
    lines = logical_lines(text)
    for index in bench_lines(lines):
        instance = instance_of(lines[index])
        if instance.model != cell and instance.model not in project and instance.name not in on:
            lines[index] = switch_off(lines[index])
    return "\n".join(lines) + "\n"


def private_copies(netlist_text: str, deck_text: str, on: set[str], cell: str = CELL) -> tuple[str, str]:
    # give each project subcircuit that the deck places a copy of its whole tree, named after the instance
    # The copies keep a fixture cell such as bp_bias apart from the shifter and detector subcircuits that the
    # cell under test also places, whose mismatch may be off while the fixture's is on.
    lines = logical_lines(netlist_text)
    blocks = subcircuits(lines)
    deck_lines = logical_lines(deck_text)
    copies = []
    for index in bench_lines(deck_lines):
        instance = instance_of(deck_lines[index])
        if instance.model == cell or instance.model not in blocks:
            continue
        suffix = f"_{instance.name}"
        live = instance.name in on
        done: set[str] = set()

        def copy(name: str, trail: tuple[str, ...]) -> None:
            if name in trail:
                raise BudgetError(f"{name} places itself")
            if name in done:
                return
            done.add(name)
            start, end = blocks[name]
            body = [f"{lines[start].split()[0]} {name}{suffix} {' '.join(lines[start].split()[2:])}".rstrip()]
            for line in lines[start + 1:end]:
                inner = instance_of(line)
                if inner is not None and inner.model in blocks:
                    if inner.model == cell:
                        raise BudgetError(f"{name} places the cell under test")
                    copy(inner.model, trail + (name,))
                    words = line.split()
                    position = len([word for word in words if "=" not in word]) - 1
                    words[position] = inner.model + suffix
                    line = " ".join(words)
                elif inner is not None and not live:
                    line = switch_off(line)
                body.append(line)
            body.append(lines[end])
            copies.append("\n".join(body))

        copy(instance.model, ())
        words = deck_lines[index].split()
        position = len([word for word in words if "=" not in word]) - 1
        words[position] = instance.model + suffix
        deck_lines[index] = " ".join(words)
    netlist = "\n".join(lines) + "\n" + "".join(f"\n{block}\n" for block in copies)
    return netlist, "\n".join(deck_lines) + "\n"


# Kit mismatch models

def mismatch_models(kit: Path) -> set[str]:
    # kit subcircuits whose mismatch files gate a draw with mm_ok
    models = set()
    files = sorted((kit / "libs.tech/ngspice/models").glob("*mismatch*.lib"))
    if not files:
        raise BudgetError(f"the kit has no mismatch model files under {kit}")
    for path in files:
        for match in re.finditer(r"^\s*\.subckt\s+(\S+)(.*?)^\s*\.ends", path.read_text(encoding="latin-1"), re.I | re.M | re.S):
            if re.search(r"\bmm_ok\b", match.group(2)):
                models.add(match.group(1).lower())
    return models


def delvto_mm(kit: Path, model: str) -> float:
    # sigma of delvto at 1 um2, from the kit's parameters, with the card's own scaling checked
    return mos_mm(kit, model, "delvto", 0)


def factuo_mm(kit: Path, model: str) -> float:
    # relative sigma of the mobility factor at 1 um2
    return mos_mm(kit, model, "factuo", 1)


def size_mm(kit: Path, model: str, parameter: str) -> float:
    # absolute sigma in m of the drawn width (dw) or length (dl), the same for every size
    return mos_mm(kit, model, parameter, parameter[1], scaled=False)


def mos_mm(kit: Path, model: str, parameter: str, centre: int | str, scaled: bool = True) -> float:
    flavour = {"sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}.get(model)
    if flavour is None:
        raise BudgetError(f"the hand figure knows no mismatch parameter for {model}")
    models = kit / "libs.tech/ngspice/models"
    parameters, card = models / "sg13g2_moshv_mismatch.lib", models / "sg13g2_moshv_mod_mismatch.lib"
    for path in (parameters, card):
        if not path.is_file():
            raise BudgetError(f"the kit has no {path}")
    name = f"{flavour}_{parameter}_mm"
    match = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)", parameters.read_text(), re.M | re.I)
    if not match:
        raise BudgetError(f"{parameters} has no {name}")
    if scaled:
        scaling = rf"{parameter}='agauss\({centre},\s*{name}/sqrt\(m\*l\*w\*1e12\)"
    else:
        scaling = rf"{centre}='agauss\({centre},\s*{name},"
    if not re.search(scaling, card.read_text(), re.I):
        raise BudgetError(f"{card} no longer draws {name} as the hand figure takes it")
    return float(match.group(1))


def length_m(value: str, where: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([munp]?)", value.strip().lower())
    if not match:
        raise BudgetError(f"{where}: {value!r} is not a length")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match.group(2)]
    return float(match.group(1)) * scale


def sigma_vt(instance: Instance, kit: Path) -> float:
    # sigma of the threshold in V, as the model card draws it for the whole instance
    where = f"{instance.name}"
    width = length_m(instance.params.get("w", ""), where)
    length = length_m(instance.params.get("l", ""), where)
    count = float(instance.params.get("m", "1"))
    return delvto_mm(kit, instance.model) / math.sqrt(count * width * length * 1e12)


def pelgrom_offset_mv(pair: list[tuple[float, float]], loads: list[tuple[float, float]]) -> float:
    # input-referred offset of the pair into its mirror load, from (sigma Vt, gm) of each side
    if len(pair) != 2 or len(loads) != 2:
        raise BudgetError(f"the hand figure wants two pair devices and two loads, not {len(pair)} and {len(loads)}")
    total = 0.0
    for (pair_sigma, pair_gm), (load_sigma, load_gm) in zip(pair, loads):
        if pair_gm <= 0 or load_gm <= 0:
            raise BudgetError(f"a gm of {pair_gm:g} or {load_gm:g} S is no operating point")
        total += pair_sigma ** 2 + (load_sigma * load_gm / pair_gm) ** 2
    return math.sqrt(total) * 1e3


def within_factor(simulated: float, hand: float, factor: float = PELGROM_FACTOR) -> bool:
    return hand > 0 and simulated > 0 and 1 / factor <= simulated / hand <= factor


# Operating point of the pair and loads

def gm_deck(deck_text: str, dut: str, instances: list[Instance]) -> str:
    # bias_dc with the gm of each named device printed after its figures
    lines = []
    for instance in instances:
        figure = f"gm_{instance.name.removeprefix('x')}"
        lines.append(f"let {figure} = @n.{dut}.{instance.name}.n{instance.model}[gm]")
        lines.append(f'echo "{figure} = $&{figure}"')
    if deck_text.count("\n.endc") != 1:
        raise BudgetError("the bench has no single .endc to add the gm lines before")
    return deck_text.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc")


# Sweep

def slug(name: str) -> str:
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def largest(rows: dict[str, float]) -> str:
    if not rows:
        raise BudgetError("no groups to pick the largest from")
    return max(rows, key=lambda name: rows[name])


def root_sum_square(values: list[float]) -> float:
    return math.sqrt(sum(value ** 2 for value in values))


@dataclass
class Spread:
    mean: dict[str, float]
    sigma: dict[str, float]
    alike: bool


def spreads(results: list[dict], names: tuple[str, ...] = FIGURES) -> Spread:
    mean, sigma = {}, {}
    for name in names:
        values = []
        for figures in results:
            if len(figures.get(name, [])) != 1:
                raise BudgetError(f"a sample printed {name} {len(figures.get(name, []))} times, expected once")
            values.append(figures[name][0])
        mean[name], sigma[name] = spread(values)
    alike = all(figures == results[0] for figures in results)
    return Spread(mean, sigma, alike)


def table(rows: list[tuple[str, str, Spread]], all_on: Spread, pelgrom: tuple[float, float],
          samples: int, command: str, netlist: Path, revision: str) -> str:
    shares = {name: each.sigma["iref_ua"] for name, _, each in rows}
    top = largest(shares)
    out = [f"# {CELL} mismatch budget", "",
           f"This table was generated by `{command}` from `{netlist}` at commit {revision}. Every figure is the "
           f"spread over {samples} mismatch samples of `benches/bias_dc.sp` at tt, 25 °C, seeds 1 to {samples}, "
           "composed as signoff composes its samples. Each group row has mismatch on in that group only.", "",
           "| group | instances | σ unit current (µA) | σ / mean | σ offset (mV) | σ V_BG (mV) |",
           "|---|---|---|---|---|---|"]

    def line(name, patterns, each):
        ratio = each.sigma["iref_ua"] / each.mean["iref_ua"]
        return (f"| {name} | {patterns} | {each.sigma['iref_ua']:.3f} | {ratio:.4f} | "
                f"{each.sigma['offset_mv']:.3f} | {each.sigma['vbg_v'] * 1e3:.2f} |")

    for name, patterns, each in rows:
        label = f"{name}, largest" if name == top else name
        out.append(line(label, patterns, each))
    rss = {name: root_sum_square([each.sigma[name] for _, _, each in rows]) for name in FIGURES}
    out.append(f"| root sum of squares of the groups | | {rss['iref_ua']:.3f} | "
               f"{rss['iref_ua'] / all_on.mean['iref_ua']:.4f} | {rss['offset_mv']:.3f} | {rss['vbg_v'] * 1e3:.2f} |")
    out.append(line(ALL_ON, "", all_on))
    hand, simulated = pelgrom
    out += ["", f"The Pelgrom figure of the amplifier's input-referred offset is {hand:.2f} mV σ, and the samples "
            f"with mismatch on the pair and loads only give {simulated:.2f} mV σ (ratio {simulated / hand:.2f}, "
            f"held within a factor of {PELGROM_FACTOR:g})."]
    return "\n".join(out) + "\n"


# Design under test

@dataclass
class Design:
    netlist: Path
    netlist_text: str
    deck_text: str
    instances: dict[str, Instance]
    owner: dict[str, str]

    def members(self, *groups: str) -> set[str]:
        return {name for name, held in self.owner.items() if held in groups}


def read_design(netlist: Path, plan: Plan, deck: Path = DECK, cell: str = CELL) -> Design:
    for path in (netlist, deck):
        if not path.is_file():
            raise BudgetError(f"{path} is missing; run make library first")
    netlist_text, deck_text = netlist.read_text(), deck.read_text()
    instances = cell_instances(netlist_text, cell) + bench_instances(deck_text, cell)
    owner = assign(plan.groups, [each.name for each in instances])
    return Design(netlist, netlist_text, deck_text, {each.name: each for each in instances}, owner)


def sample_set(design: Design, name: str, on: set[str] | None, root: Path, samples: int) -> list[Job]:
    # write the variant with mismatch on only in on (every instance when None) and its sample jobs
    folder = root / slug(name)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, deck = design.netlist, DECK
    if on is not None:
        netlist, deck = folder / design.netlist.name, folder / DECK.name
        netlist.write_text(netlist_variant(design.netlist_text, on))
        deck.write_text(deck_variant(design.deck_text, on))
    expect = {figure: 1 for figure in BENCH_FIGURES["bias_dc"]}
    return sample_jobs(Job(deck, CORNERS["tt"], netlist, {}, expect, folder / "runs"), samples)


def hand_offset(design: Design, plan: Plan, kit: Path, root: Path) -> float:
    # Pelgrom offset of the pair and loads, with gm from the plain operating point at tt
    pair, loads = sorted(design.members(plan.pair)), sorted(design.members(plan.loads))
    measured = [design.instances[name] for name in pair + loads]
    folder = root / "operating_point"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bias_gm.sp"
    deck.write_text(gm_deck(design.deck_text, dut_name(design.deck_text), measured))
    expect = {f"gm_{name.removeprefix('x')}": 1 for name in pair + loads}
    print(f"budget: operating point of {', '.join(pair + loads)} on {design.netlist}", flush=True)
    point = run(Job(deck, CORNERS["tt"], design.netlist, {}, expect, folder / "runs"))
    sides = {}
    for name in pair + loads:
        sigma, gm = sigma_vt(design.instances[name], kit), point[f"gm_{name.removeprefix('x')}"][0]
        print(f"{name}: sigma Vt {sigma * 1e3:.3f} mV, gm {gm * 1e6:.3f} uS")
        sides[name] = (sigma, gm)
    return pelgrom_offset_mv([sides[name] for name in pair], [sides[name] for name in loads])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bondpitch.bench.budget")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--groups", type=Path, default=GROUPS)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--root", type=Path, default=ROOT / "build" / "budget")
    parser.add_argument("-j", "--jobs", type=int, default=WORKERS)
    options = parser.parse_args(argv)
    command = "python -m bondpitch.bench.budget" + "".join(f" {word}" for word in (argv or sys.argv[1:]))

    try:
        if options.samples < 2:
            raise BudgetError(f"a spread needs two samples or more, not {options.samples}")
        kit = kit_root()
        plan = read_plan(options.groups)
        design = read_design(options.netlist, plan)
        capable = mismatch_models(kit) | set(subcircuits(logical_lines(design.netlist_text)))
        revision = commit()

        # one set of samples with every instance on, one a group, one for the pair and loads together
        sets = [(ALL_ON, None)] + [(group.name, design.members(group.name)) for group in plan.groups]
        sets.append((PAIR_AND_LOADS, design.members(plan.pair, plan.loads)))
        jobs, spans = [], []
        for name, on in sets:
            start = len(jobs)
            jobs += sample_set(design, name, on, options.root, options.samples)
            spans.append((name, on, start, len(jobs)))

        hand = hand_offset(design, plan, kit, options.root)
        print(f"budget: {len(jobs)} runs of {DECK.name}, {len(sets)} sets of {options.samples} samples", flush=True)
        results = run_many(jobs, options.jobs, progress=True)

        # spread of each set, refusing a set whose mismatch did not act
        measured = {}
        for name, on, start, end in spans:
            each = spreads(results[start:end])
            acts = any(design.instances[held].model in capable for held in (design.instances if on is None else on))
            if each.alike and acts:
                raise BudgetError(f"{name}: every sample read the same, so mismatch did not act")
            measured[name] = (each, acts)
    except BenchError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    # print and write the table
    rows = []
    for group in plan.groups:
        each, acts = measured[group.name]
        patterns = ", ".join(f"`{pattern}`" for pattern in group.patterns)
        if not acts:
            patterns += " (no mismatch in the kit's models)"
        rows.append((group.name, patterns, each))
    simulated = measured[PAIR_AND_LOADS][0].sigma["offset_mv"]
    shown = options.netlist.resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    text = table(rows, measured[ALL_ON][0], (hand, simulated), options.samples, command, shown, revision)
    print(text)
    options.table.write_text(text)
    print(f"budget: wrote {options.table}")
    if not within_factor(simulated, hand):
        print(f"FAIL: the offset of the pair and loads, {simulated:.2f} mV sigma, is not within a factor of "
              f"{PELGROM_FACTOR:g} of the Pelgrom figure {hand:.2f} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
