# Current density of the termination path

import math
import sys
import tomllib
from collections import Counter, defaultdict
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from bondpitch.bench.run import BenchError, commit
from bondpitch.build import ROOT, BuildError, layout
from bondpitch.kit.frame import load_frame
from bondpitch.kit.kit import KitError, kit_root
from bondpitch.kit.layers import load_layers
from bondpitch.kit.rules import load_rules
from bondpitch.layout.compact import CompactError, compact, diffusion_runs, order_columns
from bondpitch.layout.geometry import Box, Drawing, Shape
from bondpitch.layout.route import RoutingError, touches
from bondpitch.stick.model import Block, Contact, Empty, Gate, Plain, StickCell
from bondpitch.stick.parser import StickError, parse_stick

CELL = "bp_term"
LIMITS = Path(__file__).with_name("density_limits.toml")
SPECIFICATION = ROOT / "signoff" / "bondpitch.limits.toml"
TAIL_ROW = "tx_tail"

# layers the report rates, and how the limit table must rate each
NEEDED = {"Metal1": "per_um", "Metal2": "per_um", "Metal3": "per_um", "rppd": "per_um",
          "Cont": "per_cut", "Via1": "per_cut", "Via2": "per_cut"}
KEYS = ("per_um", "per_line", "line_um", "per_cut")

# The whole current is taken through one gate polarity at a time, at the common mode where only that side conducts.
CASES = {"n": "NMOS alone at 0.05 V", "p": "PMOS alone at 2.35 V"}

# Compare with a little slack, so that float rounding does not fail a figure that sits exactly at its limit.
SLACK = 1e-9

NOTE = ("Note: the current is taken through the NMOS alone (common mode 0.05 V) and, separately, through the PMOS "
        "alone (common mode 2.35 V). It is assumed to split evenly over the fingers, so a contact column carries "
        "the current of the gates it touches divided by the finger count of their series stage. The bodies of a "
        "resistor share its current equally. Every spine, band and Via2 array is rated for the whole current.")

ANY = object()


class DensityError(RuntimeError):
    pass


# Limits

@dataclass(frozen=True)
class Limit:
    layer: str
    per_um: float = 0.0
    per_line: float = 0.0
    line_um: tuple[float, float] | None = None
    per_cut: float = 0.0

    def width(self, width_nm: int) -> float:
        width = width_nm / 1000
        if not self.per_um:
            raise DensityError(f"the limit table rates {self.layer} per cut, not by width")
        if self.line_um:
            narrowest, widest = self.line_um
            if width < narrowest - SLACK:
                raise DensityError(f"{self.layer} {width:g} µm wide is narrower than any line the limit table rates "
                                   f"({narrowest:g} µm)")
            if width <= widest + SLACK:
                return self.per_line
        return self.per_um * width

    def cuts(self, count: int) -> float:
        if not self.per_cut:
            raise DensityError(f"the limit table rates {self.layer} by width, not per cut")
        return self.per_cut * count


def number(value: object, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DensityError(f"{where} = {value!r} is not a positive number")
    return float(value)


def read_toml(path: Path, what: str) -> dict:
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DensityError(f"the {what} {path} cannot be read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DensityError(f"the {what} {path} is not readable TOML: {error}") from None


def read_limits(path: Path = LIMITS, needed: dict[str, str] = NEEDED) -> dict[str, Limit]:
    table = read_toml(path, "limit table")
    limits = {}
    for layer, entry in table.items():
        where = f"{path.name} [{layer}]"
        if not isinstance(entry, dict):
            raise DensityError(f"{where} is not a table")
        unknown = sorted(set(entry) - set(KEYS))
        if unknown:
            raise DensityError(f"{where} has unknown keys {', '.join(unknown)}")
        values = {key: number(entry[key], f"{where} {key}") for key in ("per_um", "per_line", "per_cut") if key in entry}

        # read the range of line widths that is rated per line
        if ("per_line" in entry) != ("line_um" in entry):
            raise DensityError(f"{where} must give per_line and line_um together")
        if "line_um" in entry:
            line = entry["line_um"]
            if not isinstance(line, list) or len(line) != 2:
                raise DensityError(f"{where} line_um is not a pair of widths")
            narrowest, widest = (number(value, f"{where} line_um") for value in line)
            if narrowest > widest:
                raise DensityError(f"{where} line_um runs from {narrowest:g} down to {widest:g} µm")
            values["line_um"] = (narrowest, widest)
        limits[layer] = Limit(layer, **values)

    # stop on a layer that the table leaves out or rates the other way
    for layer, key in needed.items():
        if layer not in limits:
            raise DensityError(f"{path.name} gives no limit for {layer}")
        if not getattr(limits[layer], key):
            raise DensityError(f"{path.name} gives no {key} limit for {layer}")
    return limits


def tail_current(path: Path = SPECIFICATION, row: str = TAIL_ROW) -> float:
    specs = read_toml(path, "specification").get("spec", [])
    found = [spec for spec in specs if isinstance(spec, dict) and spec.get("name") == row]
    if len(found) != 1:
        raise DensityError(f"{path.name} holds {len(found)} rows named {row}, not one")
    if found[0].get("unit") != "mA":
        raise DensityError(f"row {row} of {path.name} is not in mA")
    return number(found[0].get("max"), f"row {row} max")


# Checks

@dataclass(frozen=True)
class Check:
    element: str
    figure: str
    current: float
    limit: float

    @property
    def margin(self) -> float:
        return self.limit / self.current if self.current > 0 else math.inf

    @property
    def passes(self) -> bool:
        return self.current <= self.limit * (1 + SLACK)


def counted(count: int, word: str) -> str:
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def by_width(element: str, limit: Limit, width_nm: int, current: float) -> Check:
    return Check(element, f"{width_nm / 1000:.3f} µm", current, limit.width(width_nm))


def by_cuts(element: str, limit: Limit, count: int, current: float) -> Check:
    return Check(element, counted(count, "cut"), current, limit.cuts(count))


def worst(checks: list[Check]) -> Check:
    if not checks:
        raise DensityError("there is no element to rate")
    return min(checks, key=lambda check: check.margin)


# Shares from the sticks

@dataclass(frozen=True)
class Column:
    strip: int
    net: str
    touches: int
    share: Fraction


def strips(block: Block) -> list[tuple]:
    # take the columns in the compactor's order, which is their order in the layout
    entries, joined = order_columns(block)
    return list(zip(block.strips, entries, joined))


def beside(entries: list, run: list[int], position: int) -> list:
    return [entries[column] for column in run[max(0, position - 1):position] + run[position + 1:position + 2]]


def resistor_shares(block: Block) -> tuple[list[Column], int]:
    # find the nets each body joins and the bodies each head touches
    heads, bodies = [], []
    for index, (strip, entries, joined) in enumerate(strips(block)):
        for run in diffusion_runs(entries, joined):
            for position, column in enumerate(run):
                entry, around = entries[column], beside(entries, run, position)
                if isinstance(entry, Contact):
                    heads.append((index, entry.net, sum(isinstance(other, Plain) for other in around)))
                elif isinstance(entry, Plain):
                    bodies.append(frozenset(other.net for other in around if isinstance(other, Contact)))

    # The bodies are alike, so they share the current equally only when every one joins the same two nets.
    if len(set(bodies)) != 1 or len(bodies[0]) != 2:
        raise DensityError(f"block {block.name}: its resistor bodies do not all join the same two nets, "
                           "so their shares of the current are unknown")
    total = len(bodies)
    return [Column(index, net, count, Fraction(count, total)) for index, net, count in heads], total


def stage(block: Block, strip, entries: list, run: list[int], position: int) -> frozenset[str]:
    nets = [entry.net for entry in beside(entries, run, position) if isinstance(entry, Contact)]
    if len(nets) != 2 or nets[0] == nets[1]:
        raise DensityError(f"block {block.name} strip {strip.name}: the gate in column {run[position] + 1} does not "
                           "join contacts of two nets, so its share of the current is unknown")
    return frozenset(nets)


def check_chain(block: Block, stages: Counter) -> None:
    # walk the stages from one combed net to the other, which they must join in one series chain
    ends = [comb.net for comb in block.combs]
    if len(ends) != 2:
        raise DensityError(f"block {block.name} combs {len(ends)} nets, not the two ends of its gates")
    net, left = ends[0], set(stages)
    while net != ends[1]:
        following = [pair for pair in left if net in pair]
        if len(following) != 1:
            break
        left.discard(following[0])
        (net,) = following[0] - {net}
    if net != ends[1] or left:
        raise DensityError(f"block {block.name}: its gates do not make one series chain from {ends[0]} to {ends[1]}, "
                           "so their shares of the current are unknown")


def gate_shares(block: Block) -> list[Column]:
    rows = strips(block)

    # count the gates of each series stage
    stages = Counter()
    for strip, entries, joined in rows:
        for run in diffusion_runs(entries, joined):
            for position, column in enumerate(run):
                if isinstance(entries[column], Gate):
                    stages[stage(block, strip, entries, run, position)] += 1
    check_chain(block, stages)

    # give each column the even shares of the gates beside it
    columns = []
    for index, (strip, entries, joined) in enumerate(rows):
        for run in diffusion_runs(entries, joined):
            for position, column in enumerate(run):
                if not isinstance(entries[column], Contact):
                    continue
                gates = [stage(block, strip, entries, run, position + step) for step in (-1, 1)
                         if 0 <= position + step < len(run) and isinstance(entries[run[position + step]], Gate)]
                share = sum((Fraction(1, stages[pair]) for pair in gates), Fraction(0))
                columns.append(Column(index, entries[column].net, len(gates), share))
    return columns


# Layout lookups

def within(inner: Box, outer: Box) -> bool:
    return outer.x0 <= inner.x0 and inner.x1 <= outer.x1 and outer.y0 <= inner.y0 and inner.y1 <= outer.y1


def connected(boxes: list[Box]) -> list[list[Box]]:
    groups: list[list[Box]] = []
    for box in boxes:
        joined = [group for group in groups if any(touches(box, other) for other in group)]
        merged = [box] + [other for group in joined for other in group]
        groups = [group for group in groups if all(group is not other for other in joined)] + [merged]
    return groups


class Shapes:
    def __init__(self, cell: Drawing):
        self.layers: dict[str, list[Shape]] = defaultdict(list)
        for shape in cell.shapes:
            self.layers[shape.layer].append(shape)

    def find(self, layer: str, net: object = ANY, region: Box | None = None) -> list[Shape]:
        return [shape for shape in self.layers[layer]
                if (net is ANY or shape.net == net) and (region is None or within(shape.box, region))]

    def boxes(self, layer: str, net: object = ANY, region: Box | None = None) -> list[Box]:
        return [shape.box for shape in self.find(layer, net, region)]

    def metal_over(self, net: str, cuts: list[Box], what: str) -> Box:
        found = [box for box in self.boxes("Metal1", net) if all(within(cut, box) for cut in cuts)]
        if not found:
            raise DensityError(f"{what} has no Metal1 of {net} over its contacts")
        return min(found, key=lambda box: box.width)


def strip_boxes(block: Block, shapes: Shapes, region: Box) -> list[list[Box]]:
    # find the devices of each strip, the strips stacked upwards in stick order
    rows = defaultdict(list)
    for layer in ("Activ", "PolyRes"):
        for box in shapes.boxes(layer, None, region):
            rows[(box.y0, box.y1)].append(box)
    found = [sorted(rows[key]) for key in sorted(rows)]
    if len(found) != len(block.strips):
        raise DensityError(f"block {block.name} has {len(found)} rows of devices in the layout, "
                           f"where its stick has {len(block.strips)} strips")
    return found


# Combs

def bands_asked(block: Block, net: str) -> int:
    if net not in {comb.net for comb in block.combs}:
        return 0
    return sum(any(isinstance(entry, Contact) and entry.net == net for entry in block.rows[strip.name].entries)
               for strip in block.strips)


def comb_checks(shapes: Shapes, net: str, regions: dict[str, Box], asked: dict[str, int],
                limits: dict[str, Limit], current: float) -> list[Check]:
    # find the bands as the Metal2 that holds Via1 of the net, and the block of each
    vias = shapes.boxes("Via1", net)
    owners = defaultdict(list)
    for band in shapes.boxes("Metal2", net):
        inner = next((via for via in vias if within(via, band)), None)
        if inner is None:
            continue
        owner = next((name for name, region in regions.items() if within(inner, region)), None)
        if owner is None:
            raise DensityError(f"net {net} has a Metal2 band at ({band.x0 / 1000}, {band.y0 / 1000}) µm "
                               "whose Via1 lies in no block of the path")
        owners[owner].append(band)
    for name, count in asked.items():
        if len(owners[name]) != count:
            raise DensityError(f"net {net} has {len(owners[name])} Metal2 bands in block {name}, "
                               f"where its stick asks for {count}")
    bands = [band for name in asked for band in owners[name]]
    if not bands:
        raise DensityError(f"net {net} has no Metal2 band")

    # find the one Metal3 spine that the bands reach
    spines = [box for box in shapes.boxes("Metal3", net) if any(box.overlaps(band) for band in bands)]
    if not spines:
        raise DensityError(f"net {net} has no Metal3 spine over its bands")
    if len(spines) > 1:
        raise DensityError(f"net {net} has {len(spines)} Metal3 spines over its bands, where one is expected")
    spine = spines[0]
    for name in asked:
        for band in owners[name]:
            if not band.overlaps(spine):
                raise DensityError(f"the band of net {net} in block {name} at y {band.y0 / 1000} µm "
                                   "does not reach its spine")

    # count the Via2 of each run of Metal2 over the spine
    pieces = [Box(max(box.x0, spine.x0), max(box.y0, spine.y0), min(box.x1, spine.x1), min(box.y1, spine.y1))
              for box in shapes.boxes("Metal2", net) if box.overlaps(spine)]
    cuts = [via for via in shapes.boxes("Via2", net) if within(via, spine)]
    counts = []
    for group in connected(pieces):
        if not any(band.overlaps(piece) for band in bands for piece in group):
            continue
        count = sum(any(within(via, piece) for piece in group) for via in cuts)
        if not count:
            top = max(piece.y1 for piece in group)
            raise DensityError(f"net {net} has no Via2 where its bands meet the spine below y {top / 1000} µm")
        counts.append(count)

    checks = [by_width(f"{net} spine, Metal3 width", limits["Metal3"], spine.width, current)]
    for name in asked:
        if owners[name]:
            checks.append(worst([by_width(f"{net} band in {name} (least of {len(owners[name])}), Metal2 height",
                                          limits["Metal2"], band.height, current) for band in owners[name]]))
    checks.append(by_cuts(f"{net} Via2 onto the spine (least of {counted(len(counts), 'array')})", limits["Via2"],
                          min(counts), current))
    return checks


# Blocks

def resistor_checks(block: Block, shapes: Shapes, region: Box, limits: dict[str, Limit],
                    current: float) -> list[Check]:
    heads, total = resistor_shares(block)
    found = defaultdict(list)
    rows = strip_boxes(block, shapes, region)
    if sum(len(bodies) for bodies in rows) != total:
        raise DensityError(f"block {block.name} has {sum(len(bodies) for bodies in rows)} resistor bodies "
                           f"in the layout, where its stick has {total}")

    for index, (strip, bodies) in enumerate(zip(block.strips, rows)):
        # pair the heads of the layout with those of the stick, left to right
        ours = [head for head in heads if head.strip == index]
        drawn = sorted((shape for shape in shapes.find("GatPoly", ANY, region)
                        if shape.net and (shape.box.y0, shape.box.y1) == (bodies[0].y0, bodies[0].y1)),
                       key=lambda shape: shape.box)
        if [shape.net for shape in drawn] != [head.net for head in ours]:
            raise DensityError(f"block {block.name} strip {strip.name}: the heads in the layout "
                               f"({', '.join(shape.net for shape in drawn)}) differ from the stick's "
                               f"({', '.join(head.net for head in ours)})")

        for position, (head, shape) in enumerate(zip(ours, drawn), 1):
            name = f"{block.name}.{strip.name} head {position} ({head.net}, {head.touches} of {total} bodies)"
            touching = sum(body.x0 == shape.box.x1 or body.x1 == shape.box.x0 for body in bodies)
            if touching != head.touches:
                raise DensityError(f"{name} touches {touching} bodies in the layout")
            contacts = shapes.boxes("Cont", ANY, shape.box)
            if not contacts:
                raise DensityError(f"{name} has no Cont")
            metal = shapes.metal_over(head.net, contacts, name)
            vias = shapes.boxes("Via1", head.net, metal)
            if not vias:
                raise DensityError(f"{name} has no Via1")
            share = current * head.share
            found["Via1"].append(by_cuts(f"{name}, Via1", limits["Via1"], len(vias), share))
            found["Metal1"].append(by_width(f"{name}, Metal1 width", limits["Metal1"], metal.width, share))
            found["Cont"].append(by_cuts(f"{name}, Cont", limits["Cont"], len(contacts), share))

        found["rppd"] += [by_width(f"{block.name}.{strip.name} body (least of {total}, 1/{total}), rppd width",
                                   limits["rppd"], body.height, current / total) for body in bodies]
    return [worst(found[layer]) for layer in ("Via1", "Metal1", "Cont", "rppd")]


def drawn_columns(shapes: Shapes, runs_drawn: list[Box], region: Box) -> list[tuple]:
    # list the contact columns of a strip left to right, with the gates beside each
    gates = shapes.boxes("GatPoly", ANY, region)
    contacts = shapes.boxes("Cont", ANY, region)
    found = []
    for run in runs_drawn:
        columns = defaultdict(list)
        for contact in contacts:
            if within(contact, run):
                columns[contact.x0].append(contact)
        crossings = {gate.x0 for gate in gates if gate.overlaps(run)}
        order = sorted([(x, "gate") for x in crossings] + [(x, "column") for x in columns])
        for position, (x, kind) in enumerate(order):
            if kind == "column":
                count = sum(order[step][1] == "gate" for step in (position - 1, position + 1) if 0 <= step < len(order))
                found.append((columns[x], count))
    return found


def gate_checks(block: Block, shapes: Shapes, region: Box, limits: dict[str, Limit], current: float,
                combed: set[str]) -> list[Check]:
    polarities = {strip.polarity for strip in block.strips}
    if len(polarities) != 1:
        raise DensityError(f"block {block.name} mixes NMOS and PMOS strips, so it has no single case")
    case = CASES[polarities.pop()]
    columns = gate_shares(block)
    found = defaultdict(list)

    for index, (strip, runs_drawn) in enumerate(zip(block.strips, strip_boxes(block, shapes, region))):
        ours = [column for column in columns if column.strip == index]
        drawn = drawn_columns(shapes, runs_drawn, region)
        if len(drawn) != len(ours):
            raise DensityError(f"block {block.name} strip {strip.name} has {len(drawn)} contact columns "
                               f"in the layout, where its stick has {len(ours)}")

        for position, (column, (contacts, count)) in enumerate(zip(ours, drawn), 1):
            name = (f"{block.name}.{strip.name} column {position} ({column.net}, {counted(column.touches, 'gate')}, "
                    f"{column.share} of the current), {case}")
            if count != column.touches:
                raise DensityError(f"{name} touches {count} gates in the layout")
            metal = shapes.metal_over(column.net, contacts, name)
            share = current * column.share
            found["Metal1"].append(by_width(f"{name}, Metal1 width", limits["Metal1"], metal.width, share))
            found["Cont"].append(by_cuts(f"{name}, Cont", limits["Cont"], len(contacts), share))

            # only a combed column takes Via1 up to its band
            if column.net in combed:
                vias = shapes.boxes("Via1", column.net, metal)
                if not vias:
                    raise DensityError(f"{name} has no Via1")
                found["Via1"].append(by_cuts(f"{name}, Via1", limits["Via1"], len(vias), share))
    return [worst(found[layer]) for layer in ("Via1", "Metal1", "Cont")]


def report(cell: Drawing, stick: StickCell, rules, limits: dict[str, Limit], current: float) -> list[Check]:
    blocks = [block for block in stick.blocks if block.combs]
    if not blocks:
        raise DensityError(f"{stick.name} combs no net, so it has no termination path")
    nets = list(dict.fromkeys(comb.net for block in blocks for comb in block.combs))
    shapes = Shapes(cell)

    # find each block of the path where the compactor puts it
    regions = {block.name: compact(block, rules).drawing.bounds() for block in blocks}

    checks = []
    for net in nets:
        print(f"density: net {net}", flush=True)
        asked = {block.name: bands_asked(block, net) for block in blocks}
        checks += comb_checks(shapes, net, regions, asked, limits, current)
    for block in blocks:
        print(f"density: block {block.name}", flush=True)
        kinds = {strip.polarity for strip in block.strips}
        if kinds == {"r"}:
            checks += resistor_checks(block, shapes, regions[block.name], limits, current)
        elif "r" not in kinds:
            checks += gate_checks(block, shapes, regions[block.name], limits, current, set(nets))
        else:
            raise DensityError(f"block {block.name} mixes resistors and transistors")
    return checks


# Report

def table(checks: list[Check], current: float) -> str:
    lines = [f"| element | layout figure | current at {current:g} mA | limit | margin | result |",
             "|---|---|---|---|---|---|"]
    for check in checks:
        lines.append(f"| {check.element} | {check.figure} | {check.current:.3f} mA | {check.limit:.3f} mA "
                     f"| {check.margin:.2f} | {'pass' if check.passes else 'FAIL'} |")
    return "\n".join(lines)


def run_name() -> str:
    try:
        return f"`make density` at commit {commit()}"
    except BenchError as error:
        raise DensityError(str(error)) from None


def main() -> int:
    limits = read_limits()
    current = tail_current()
    run = run_name()
    print(f"density: {current:g} mA from row {TAIL_ROW} of {SPECIFICATION.name}, limits from {LIMITS.name}", flush=True)

    # lay out the cell in memory
    print(f"density: laying out {CELL}", flush=True)
    kit = kit_root()
    rules = load_rules(kit)
    frame = load_frame(kit, rules)
    cell = layout(CELL, kit, rules, frame, load_layers(kit))
    stick = parse_stick(ROOT / "cells" / CELL / f"{CELL}.stick")

    checks = report(cell, stick, rules, limits, current)
    print(table(checks, current))
    print()
    print(NOTE)
    print(run)
    failed = [check.element for check in checks if not check.passes]
    if failed:
        raise DensityError(f"{len(failed)} of {len(checks)} elements carry more than their limit: {'; '.join(failed)}")
    print(f"density: all {len(checks)} elements are within their limits")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DensityError, BuildError, KitError, StickError, CompactError, RoutingError) as error:
        sys.exit(f"density: {error}")
