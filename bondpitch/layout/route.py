# Channel and trunk router

from collections import defaultdict
from dataclasses import dataclass, field

from bondpitch.layout.geometry import Box, Drawing, um
from bondpitch.layout.index import ShapeIndex
from bondpitch.layout.placed import Anchor, Band, Channel, PlacedBlock, Terminal

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
REACH = 40000
PAD_LAYERS = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
KINDS = {"pad", "core", "rail", "bias"}

# Index buckets are 2 µm square, the fastest of 0.5 to 20 µm when bp_term was routed.
BUCKET = 2000


class RoutingError(Exception):
    pass


class ChannelFull(RoutingError):
    pass


class UnroutedNet(RoutingError):
    def __init__(self, net: str, reason: str):
        super().__init__(f"net {net} cannot be routed: {reason}")
        self.net = net
        self.reason = reason


@dataclass(frozen=True)
class Metal:
    width: int
    space: int
    area: int
    steps: tuple[tuple[int, int, int], ...]

    def spacing(self, a: Box, b: Box) -> int:
        run = max(min(a.x1, b.x1) - max(a.x0, b.x0), min(a.y1, b.y1) - max(a.y0, b.y0))
        wide = max(min(a.width, a.height), min(b.width, b.height))
        return max([self.space] + [space for over, length, space in self.steps if wide > over and run >= length])

    @property
    def spaces(self) -> set[int]:
        return {self.space} | {space for _, _, space in self.steps}


@dataclass(frozen=True)
class Cut:
    size: int
    space: int
    side: int
    end: int
    wide_space: int = 0
    limit: int = 0

    def pitch(self, cols: int, rows: int) -> int:
        # arrays of more than `limit` rows and columns need the wider spacing
        crowded = self.limit and cols > self.limit and rows > self.limit
        return self.size + (max(self.space, self.wide_space) if crowded else self.space)

    def extent(self, count: int, across: int | None = None) -> int:
        # span of `count` cuts in a row of an array `across` cuts deep (square by default)
        across = count if across is None else across
        return count * self.size + (count - 1) * (self.pitch(count, across) - self.size)


@dataclass(frozen=True)
class TopVia:
    size: int
    space: int
    below: int
    above: int


@dataclass
class Track:
    net: str
    name: str
    channel: Box
    y0: int
    y1: int
    vias: list[Box] = field(default_factory=list)
    terminals: int = 0
    box: Box | None = None


@dataclass
class Trunk:
    net: str
    y0: int
    y1: int
    kind: str
    cuts: int
    anchor: Anchor | None = None
    vias: list[Box] = field(default_factory=list)


@dataclass
class NetPlan:
    net: str
    cuts: int
    tracks: list[Track]
    pads: list[Anchor]
    core: Anchor | None
    rails: list[Anchor]
    bias: Anchor | None


def gap(a: Box, b: Box) -> float:
    dx = max(0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0, b.y0 - a.y1, a.y0 - b.y1)
    return (dx * dx + dy * dy) ** 0.5


def touches(a: Box, b: Box) -> bool:
    ox = min(a.x1, b.x1) - max(a.x0, b.x0)
    oy = min(a.y1, b.y1) - max(a.y0, b.y0)
    return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)


def metal_rules(rules, layer: str) -> Metal:
    if layer == "TopMetal1":
        return Metal(rules.nm("TM1.a"), rules.nm("TM1.b"), 0, ())
    name = "M1" if layer == "Metal1" else "Mn"
    steps = tuple((rules.nm(f"{name}.{step}_w"), rules.nm(f"{name}.{step}_cr"), rules.nm(f"{name}.{step}"))
                  for step in "ef")
    return Metal(rules.nm(f"{name}.a"), rules.nm(f"{name}.b"), round(rules[f"{name}.d"] * 1e6), steps)


def cut_rules(rules, layer: str) -> Cut:
    name = "V1" if layer == "Via1" else "Vn"
    side = max(rules.nm(f"{name}.c"), rules.nm("Mn.c"))

    # The table has no endcap rule for the upper metal of a via, so the lower
    # metal's endcap is kept on both metals.
    end = max(side, rules.nm(f"{name}.c1"))
    return Cut(rules.nm(f"{name}.a"), rules.nm(f"{name}.b"), side, end, rules.nm(f"{name}.b1"),
               int(rules[f"{name}.b1_nr"]))


def route(cell: Drawing, blocks: list[PlacedBlock], anchors: list[Anchor], rules, margins: dict[str, int],
          wide: dict[str, int] | None = None) -> None:
    Router(cell, rules, margins, wide).run(blocks, anchors)


class Router:
    def __init__(self, cell: Drawing, rules, margins: dict[str, int], wide: dict[str, int] | None = None):
        if cell.width <= 0 or cell.height <= 0:
            raise RoutingError(f"cell {cell.name} has no width or height")
        self.cell = cell
        self.margins = margins
        self.wide = dict(wide or {})
        self.grid = rules.nm("grid")
        self.metals = {layer: metal_rules(rules, layer) for layer in METALS}
        self.cuts = {layer: cut_rules(rules, layer) for layer in VIAS}
        self.top_vias = {name: TopVia(*(rules.nm(f"{rule}.{step}") for step in "abcd"))
                         for name, rule in (("TopVia1", "TV1"), ("TopVia2", "TV2"))}

        # find the widest spacing each layer can ask, which bounds every shape search
        self.reaches = {layer: max(metal.spaces) for layer, metal in self.metals.items()}
        self.reaches |= {layer: cut.space for layer, cut in self.cuts.items()}
        self.reaches |= {name: via.space for name, via in self.top_vias.items()}
        self.shapes: dict[str, ShapeIndex] = defaultdict(lambda: ShapeIndex(BUCKET))
        self.tracks: list[Track] = []
        self.trunks: list[Trunk] = []
        self.combed: set[str] = set()

    def run(self, blocks: list[PlacedBlock], anchors: list[Anchor]) -> None:
        self.load(blocks, anchors)
        self.lay_combs(blocks, anchors)
        for block in blocks:
            self.lay_channels(block)
        for track in self.tracks:
            self.draw_track(track)
        plans = self.plan(anchors)
        self.place_trunks(plans)
        for plan in plans:
            self.land_anchors(plan)
        for plan in plans:
            self.join_trunks(plan)
        for plan in plans:
            for track in plan.tracks:
                self.raise_track(plan, track)
        for trunk in self.trunks:
            self.draw_trunk(trunk)

    # grid and shape helpers

    def down(self, value: int) -> int:
        return value // self.grid * self.grid

    def up(self, value: int) -> int:
        return -(-value // self.grid) * self.grid

    def offset(self, outer: int, inner: int) -> int:
        return self.down((outer - inner) // 2)

    def margin(self, layer: str) -> int:
        if layer not in self.margins:
            raise RoutingError(f"no side margin is given for {layer}")
        return self.margins[layer]

    def spacing(self, layer: str, a: Box, b: Box) -> int:
        if layer in self.metals:
            return self.metals[layer].spacing(a, b)
        if layer in self.top_vias:
            return self.top_vias[layer].space
        return self.cuts[layer].space

    def reach(self, layer: str) -> int:
        if layer not in self.reaches:
            raise RoutingError(f"the router has no spacing rule for {layer}")
        return self.reaches[layer]

    def blocker(self, layer: str, box: Box, net: str) -> tuple[Box, str] | None:
        reach = self.reach(layer)
        if layer in self.metals:
            margin = self.margin(layer)
            if box.x0 < margin or box.x1 > self.cell.width - margin:
                return Box(margin, 0, self.cell.width - margin, self.cell.height), "the side margin"
        for other, owner in self.shapes[layer].near(box, reach):
            if owner == net and (layer in self.metals or box == other):
                continue
            if gap(box, other) < self.spacing(layer, box, other):
                return other, owner or "unnamed metal"
        return None

    def put(self, layer: str, box: Box, net: str) -> None:
        reach = self.reach(layer)
        self.shapes[layer].append((box, net))
        self.cell.add(layer, box, net)

        # close a gap to own metal nearer than the spacing, since a notch fails DRC like a short
        if layer not in self.metals:
            return
        for other, owner in self.shapes[layer].near(box, reach):
            if owner != net or touches(box, other) or gap(box, other) >= self.spacing(layer, box, other):
                continue
            bridge = box.union(other)
            found = self.blocker(layer, bridge, net)
            if found:
                raise ChannelFull(f"the {layer} of {net} near {box} can't join its own metal at {other}: "
                                  f"{self.describe(found)} is in the way")
            self.shapes[layer].append((bridge, net))
            self.cell.add(layer, bridge, net)

    def array(self, layer: str, x0: int, y0: int, cols: int, rows: int) -> list[Box]:
        cut = self.cuts[layer]
        step = cut.pitch(cols, rows)
        return [Box(x0 + i * step, y0 + j * step, x0 + i * step + cut.size, y0 + j * step + cut.size)
                for i in range(cols) for j in range(rows)]

    def to_area(self, box: Box, layer: str, vertical: bool) -> Box:
        area = self.metals[layer].area
        if box.width * box.height >= area:
            return box
        if vertical:
            extra = self.up(-(-area // box.width)) - box.height
            low = self.down(extra // 2)
            return Box(box.x0, box.y0 - low, box.x1, box.y1 + extra - low)
        extra = self.up(-(-area // box.height)) - box.width
        low = self.down(extra // 2)
        return Box(box.x0 - low, box.y0, box.x1 + extra - low, box.y1)

    def describe(self, found: tuple[Box, str]) -> str:
        box, owner = found
        return f"{owner} at ({um(box.x0)}, {um(box.y0)}) to ({um(box.x1)}, {um(box.y1)}) µm"

    # obstacles

    def load(self, blocks: list[PlacedBlock], anchors: list[Anchor]) -> None:
        for shape in self.cell.shapes:
            self.shapes[shape.layer].append((shape.box, shape.net))
        for block in blocks:
            for shape in block.drawing.shapes:
                net = shape.net
                if net is None and shape.layer == "Metal1":
                    net = next((t.net for t in block.terminals if touches(t.box, shape.box)), None)
                self.shapes[shape.layer].append((shape.box, net))
            for terminal in block.terminals:
                self.shapes["Metal1"].append((terminal.box, terminal.net))
        for anchor in anchors:
            if anchor.kind not in KINDS:
                raise RoutingError(f"anchor of {anchor.net} has unknown kind {anchor.kind!r}")
            if anchor.kind == "pad":
                layers = PAD_LAYERS
            elif anchor.kind == "rail":
                # Rails run on Metal5 and TopMetal1 over the same y range, and
                # both must stay clear of the bias stack.
                layers = ["Metal5", "TopMetal1"]
            elif anchor.kind == "core":
                layers = [anchor.layer]
            else:
                layers = []
            for layer in layers:
                self.shapes[layer].append((anchor.box, anchor.net))

    # channels

    def lay_channels(self, block: PlacedBlock) -> None:
        channels = {channel.index: channel for channel in block.channels}
        grouped: dict[int, list[Terminal]] = defaultdict(list)
        for terminal in block.terminals:
            if terminal.channel not in channels:
                raise RoutingError(f"{block.name}: a terminal of {terminal.net} names channel {terminal.channel}, "
                                   "which the block does not have")
            grouped[terminal.channel].append(terminal)
        for index, terminals in sorted(grouped.items()):
            self.lay_channel(block, channels[index], terminals)

    def lay_channel(self, block: PlacedBlock, channel: Channel, terminals: list[Terminal]) -> None:
        index, box = channel.index, channel.box
        name = f"{block.name} channel {index}"
        m1, m2 = self.metals["Metal1"], self.metals["Metal2"]
        via1, via2 = self.cuts["Via1"], self.cuts["Via2"]
        width = max(m2.width, via1.size + 2 * via1.side, via2.size + 2 * via2.side)
        pitch = width + m2.space
        inset = self.up(-(-m2.space // 2))
        capacity = max(0, (box.height - 2 * inset + m2.space) // pitch)

        # check the count
        nets = sorted({terminal.net for terminal in terminals})
        if len(nets) > capacity:
            raise ChannelFull(f"{name} holds {capacity} Metal2 tracks but needs {len(nets)} ({', '.join(nets)})")

        # assign hinted tracks
        order: dict[str, int] = {}
        for net in nets:
            hint = block.tracks.get((index, net))
            if hint is None:
                continue
            if not 0 <= hint < capacity or hint in order.values():
                raise ChannelFull(f"{name} cannot give track {hint} to {net}: it has {capacity} tracks "
                                  f"and {sorted(order.values())} are taken")
            order[net] = hint

        # fill the rest from the side their terminals come from
        centre = (box.y0 + box.y1) / 2
        free = [i for i in range(capacity) if i not in order.values()]

        def above(net: str) -> float:
            sides = [terminal.box.y0 >= centre for terminal in terminals if terminal.net == net]
            return sum(sides) / len(sides)

        for net in sorted((net for net in nets if net not in order), key=lambda net: (above(net), net)):
            order[net] = free.pop() if above(net) > 0.5 else free.pop(0)

        tracks = {}
        for net in nets:
            y0 = box.y0 + inset + order[net] * pitch
            tracks[net] = Track(net, name, box, y0, y0 + width)
            self.tracks.append(tracks[net])

        # draw stubs and Via1
        stub_width = max(m1.width, via1.size + 2 * via1.side)
        for terminal in sorted(terminals, key=lambda terminal: terminal.box):
            track = tracks[terminal.net]

            # put a row of Via1 across a wide net's terminal, one via elsewhere
            count = 1
            if terminal.net in self.wide:
                step = via1.size + via1.space
                count = max(1, (terminal.box.width - 2 * via1.side + via1.space) // step)
            row = via1.size + (count - 1) * (via1.size + via1.space)
            x = self.down((terminal.box.x0 + terminal.box.x1) // 2 - row // 2)
            y = track.y0 + self.offset(width, via1.size)
            vias = [Box(x + i * (via1.size + via1.space), y, x + i * (via1.size + via1.space) + via1.size,
                        y + via1.size) for i in range(count)]
            span = max(stub_width, row + 2 * via1.side)
            x0 = x - self.offset(span, row)
            if terminal.box.y0 >= centre:
                stub = Box(x0, y - via1.end, x0 + span, max(terminal.box.y0, y + via1.size + via1.end))
            else:
                stub = Box(x0, min(terminal.box.y1, y - via1.end), x0 + span, y + via1.size + via1.end)
            for layer, shape in [("Metal1", stub)] + [("Via1", via) for via in vias]:
                found = self.blocker(layer, shape, terminal.net)
                if found:
                    raise ChannelFull(f"{name}: the {layer} of {terminal.net} at x {um(x)} µm "
                                      f"clashes with {self.describe(found)}")
                self.put(layer, shape, terminal.net)
            track.vias += vias
            track.terminals += 1

    # combs

    def lay_combs(self, blocks: list[PlacedBlock], anchors: list[Anchor]) -> None:
        bands: dict[str, list[tuple[PlacedBlock, Band]]] = defaultdict(list)
        for block in blocks:
            for band in block.bands:
                bands[band.net].append((block, band))
        for net, found in sorted(bands.items()):
            self.lay_comb(net, found, [anchor for anchor in anchors if anchor.net == net])
            self.combed.add(net)

    def lay_comb(self, net: str, found: list[tuple[PlacedBlock, Band]], anchors: list[Anchor]) -> None:
        if net not in self.wide:
            raise UnroutedNet(net, "it is combed but has no width in the [wide] table for its spine")
        others = sorted({anchor.kind for anchor in anchors} - {"pad"})
        if others:
            raise UnroutedNet(net, f"it is combed, and a comb reaches only pads, not {', '.join(others)}")
        width = self.up(self.wide[net])

        # place the spine between the blocks whose bands run towards it, a wide Metal2 space from their own bands
        clear = self.reach("Metal2")
        lefts = [self.extent(block).x0 for block, band in found if band.side == "left"]
        rights = [self.extent(block).x1 for block, band in found if band.side == "right"]
        if lefts and rights:
            low, high = self.up(max(rights) + clear), self.down(min(lefts) - clear)
            if high - low < width:
                raise UnroutedNet(net, f"its {um(width)} µm spine does not fit between x {um(low)} and {um(high)} µm")
            x0 = low + self.offset(high - low, width)
        elif lefts:
            x0 = self.down(min(lefts) - clear - width)
        else:
            x0 = self.up(max(rights) + clear)
        y0 = min(band.box.y0 for _, band in found)
        y1 = max(band.box.y1 for _, band in found)

        # run the spine down onto the pads it crosses
        for pad in anchors:
            if pad.box.x0 > x0 or pad.box.x1 < x0 + width:
                raise UnroutedNet(net, f"its spine at x {um(x0)} µm does not lie over its pad at "
                                       f"x {um(pad.box.x0)} to {um(pad.box.x1)} µm")
            y0, y1 = min(y0, pad.box.y0), max(y1, pad.box.y1)
        spine = Box(x0, y0, x0 + width, y1)

        # draw bands out to the spine, with Via1 onto every target
        via1, via2 = self.cuts["Via1"], self.cuts["Via2"]
        bands, cuts, rows = [], [], []
        for block, band in found:
            box = band.box.union(Box(spine.x0, band.box.y0, spine.x1, band.box.y1))
            bands.append(box)
            rows.append((box.y0, box.y1, block.name))
            for target in band.targets:
                vias = self.fill("Via1", max(target.x0 + via1.side, box.x0 + via1.end), max(target.y0, box.y0) + via1.end,
                                 min(target.x1 - via1.side, box.x1 - via1.end), min(target.y1, box.y1) - via1.end)
                if not vias:
                    raise UnroutedNet(net, f"no Via1 fits where its band in {block.name} crosses its Metal1 "
                                           f"at x {um(target.x0)} µm")
                cuts += [("Via1", via) for via in vias]

        # join bands that meet the spine closer than their spacing into one run of Metal2 with one Via2 array
        merged: list[list] = []
        for low, high, name in sorted(rows):
            if merged and low - merged[-1][1] < clear:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high, name])
        fills = [Box(spine.x0, low, spine.x1, high) for low, high, _ in merged]
        for low, high, name in merged:
            vias = self.fill("Via2", spine.x0 + via2.end, low + via2.end, spine.x1 - via2.end, high - via2.end)
            if not vias:
                raise UnroutedNet(net, f"no Via2 fits where its band in {name} meets its spine")
            cuts += [("Via2", via) for via in vias]

        # check everything before drawing, since the bands meet their own net only over the spine
        shapes = [("Metal3", spine)] + [("Metal2", box) for box in fills + bands] + cuts
        for layer, shape in shapes:
            found_blocker = self.blocker(layer, shape, net)
            if found_blocker:
                raise UnroutedNet(net, f"its comb {layer} at ({um(shape.x0)}, {um(shape.y0)}) µm clashes with "
                                       f"{self.describe(found_blocker)}")
        self.check_notches(net, bands, fills)
        self.check_cuts(net, cuts)
        for layer, shape in shapes:
            self.shapes[layer].append((shape, net))
            self.cell.add(layer, shape, net)

    def check_notches(self, net: str, bands: list[Box], fills: list[Box]) -> None:
        # refuse two pieces of a comb closer than their spacing unless a spine fill closes the gap
        metal = self.metals["Metal2"]
        pieces = bands + fills
        for index, first in enumerate(pieces):
            for second in pieces[index + 1:]:
                if touches(first, second) or gap(first, second) >= metal.spacing(first, second):
                    continue
                hole = Box(min(first.x1, second.x1, max(first.x0, second.x0)), min(first.y1, second.y1, max(first.y0, second.y0)),
                           max(first.x0, second.x0, min(first.x1, second.x1)), max(first.y0, second.y0, min(first.y1, second.y1)))
                if not any(fill.x0 <= hole.x0 and hole.x1 <= fill.x1 and fill.y0 <= hole.y0 and hole.y1 <= fill.y1
                           for fill in fills):
                    raise ChannelFull(f"the comb of {net} leaves a Metal2 notch at ({um(hole.x0)}, {um(hole.y0)}) µm "
                                      "that its spine does not close")

    def check_cuts(self, net: str, cuts: list[tuple[str, Box]]) -> None:
        # refuse cuts of one comb closer than their spacing, which the shapes already placed cannot show
        placed = defaultdict(lambda: ShapeIndex(BUCKET))
        for layer, box in cuts:
            for other, _ in placed[layer].near(box, self.reach(layer)):
                if gap(box, other) < self.spacing(layer, box, other):
                    raise UnroutedNet(net, f"its comb {layer} at ({um(box.x0)}, {um(box.y0)}) µm lies "
                                           f"{um(round(gap(box, other)))} µm from another")
            placed[layer].append((box, net))

    def fill(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> list[Box]:
        # fill an area with the largest array of cuts that fits, centred
        cut = self.cuts[layer]
        width, height = x1 - x0, y1 - y0
        if width < cut.size or height < cut.size:
            return []
        cols = (width + cut.space) // (cut.size + cut.space)
        rows = (height + cut.space) // (cut.size + cut.space)
        while cols > 1 and cut.extent(cols, rows) > width:
            cols -= 1
        while rows > 1 and cut.extent(rows, cols) > height:
            rows -= 1
        left = self.up(x0 + self.offset(width, cut.extent(cols, rows)))
        bottom = self.up(y0 + self.offset(height, cut.extent(rows, cols)))
        return self.array(layer, left, bottom, cols, rows)

    def extent(self, block: PlacedBlock) -> Box:
        bounds = block.drawing.bounds()
        for piece in [channel.box for channel in block.channels] + [band.box for band in block.bands]:
            bounds = bounds.union(piece)
        return bounds

    # nets and trunks

    def plan(self, anchors: list[Anchor]) -> list[NetPlan]:
        plans = []
        for net in sorted({track.net for track in self.tracks} | {anchor.net for anchor in anchors}):
            tracks = [track for track in self.tracks if track.net == net]
            mine = [anchor for anchor in anchors if anchor.net == net]

            # leave combed nets to their combs
            if net in self.combed:
                if tracks:
                    raise UnroutedNet(net, f"it is combed in one block and has a channel track in {tracks[0].name}")
                continue
            pads = [anchor for anchor in mine if anchor.kind == "pad"]
            rails = sorted((anchor for anchor in mine if anchor.kind == "rail"), key=lambda anchor: anchor.box.y0)
            cores = sorted((anchor for anchor in mine if anchor.kind == "core"),
                           key=lambda anchor: anchor.layer != "Metal3")
            biases = [anchor for anchor in mine if anchor.kind == "bias"]
            if len(biases) > 1 or (biases and rails):
                raise UnroutedNet(net, "it has more than one bias window or both a bias window and rails")

            # skip a lone pin, fail a lone terminal
            landings = len(tracks) + len(pads) + len(rails) + bool(cores) + len(biases)
            if landings < 2:
                if tracks and tracks[0].terminals < 2:
                    raise UnroutedNet(net, f"its only terminal, in {tracks[0].name}, has no other terminal "
                                           "or anchor to reach")
                continue

            cuts = self.fit(self.wide[net]) if net in self.wide else 2 if pads or rails else 1
            plans.append(NetPlan(net, cuts, tracks, pads, cores[0] if cores else None, rails,
                                 biases[0] if biases else None))
        return plans

    def trunk_height(self, plan: NetPlan) -> int:
        via3, via4 = self.cuts["Via3"], self.cuts["Via4"]
        height = max(self.metals["Metal4"].width, via3.extent(plan.cuts) + 2 * via3.side,
                     self.up(self.wide.get(plan.net, 0)))
        if plan.rails or plan.bias:
            height = max(height, via4.extent(plan.cuts) + 2 * via4.side)
        return height

    def place_trunks(self, plans: list[NetPlan]) -> None:
        end = self.cuts["Via4"].end

        # place rail and bias trunks first, since their y is fixed
        for plan in sorted(plans, key=lambda plan: not (plan.rails or plan.bias)):
            height = self.trunk_height(plan)
            if plan.rails:
                for rail in plan.rails:
                    middle = (rail.box.y0 + rail.box.y1) // 2
                    y0 = self.slot(plan.net, height, rail.box.y0 + end, rail.box.y1 - end, middle)
                    self.trunks.append(Trunk(plan.net, y0, y0 + height, "rail", plan.cuts))
                continue
            if plan.bias:
                row = plan.bias.box
                y0 = self.slot(plan.net, height, row.y0 - height, row.y1 + height, (row.y0 + row.y1) // 2)
                self.trunks.append(Trunk(plan.net, y0, y0 + height, "bias", plan.cuts, plan.bias))
                continue
            centres = [(track.y0 + track.y1) // 2 for track in plan.tracks]
            centres += [(anchor.box.y0 + anchor.box.y1) // 2 for anchor in plan.pads + [plan.core] if anchor]
            y0 = self.slot(plan.net, height, 0, self.cell.height, sum(centres) // len(centres))
            self.trunks.append(Trunk(plan.net, y0, y0 + height, "signal", plan.cuts))

    def slot(self, net: str, height: int, low: int, high: int, prefer: int) -> int:
        m4 = self.metals["Metal4"]
        width = self.cell.width
        others = [Box(0, box.y0, width, box.y1) for box, _ in self.shapes["Metal4"]]
        others += [Box(0, trunk.y0, width, trunk.y1) for trunk in self.trunks]
        candidates = {prefer - height // 2, low, high - height}
        for other in others:
            for space in m4.spaces:
                candidates |= {other.y1 + space, other.y0 - space - height}
        candidates = {snap(value) for value in candidates for snap in (self.down, self.up)}
        for y0 in sorted(candidates, key=lambda y0: (abs(y0 + height // 2 - prefer), y0)):
            if y0 < low or y0 + height > high:
                continue
            box = Box(0, y0, width, y0 + height)
            if all(gap(box, other) >= m4.spacing(box, other) for other in others):
                return y0
        raise UnroutedNet(net, f"no free Metal4 trunk slot between y {um(low)} and {um(high)} µm")

    def nearest_trunk(self, net: str, y: int) -> Trunk:
        trunks = [trunk for trunk in self.trunks if trunk.net == net]
        return min(trunks, key=lambda trunk: abs((trunk.y0 + trunk.y1) // 2 - y))

    # risers

    def fit(self, width: int) -> int:
        # count the Via2 and Via3 that fit across a wide net's metal
        cut = self.cuts["Via3"]
        count = 1
        while cut.extent(count + 1) + 2 * cut.side <= width:
            count += 1
        return count

    def plan_width(self, plan: NetPlan) -> int:
        return max(self.riser_width(plan.cuts), self.up(self.wide.get(plan.net, 0)))

    def riser_width(self, cuts: int) -> int:
        via2, via3 = self.cuts["Via2"], self.cuts["Via3"]
        return max(self.metals["Metal3"].width, via3.extent(cuts) + 2 * via3.side, via2.extent(cuts) + 2 * via2.side)

    def trunk_end(self, trunk: Trunk, cuts: int) -> tuple[str, int, int, Trunk | Track]:
        y0 = trunk.y0 + self.offset(trunk.y1 - trunk.y0, self.cuts["Via3"].extent(cuts))
        return "Via3", y0, cuts, trunk

    def riser(self, plan: NetPlan, ends: list, span: tuple[int, int] | None, low: int, high: int,
              prefer: int, what: str, extend: Track | None = None) -> None:
        width = self.plan_width(plan)
        ys = [] if span is None else list(span)
        for layer, y0, rows, _ in ends:
            cut = self.cuts[layer]
            ys += [y0 - cut.end, y0 + cut.extent(rows, plan.cuts) + cut.end]
        column = self.to_area(Box(0, min(ys), width, max(ys)), "Metal3", vertical=True)

        # try columns from the preferred x outwards
        margin = self.margin("Metal3")
        low, high = max(low, margin), min(high, self.cell.width - margin - width)
        candidates = {prefer, low, high}
        for other, _ in self.shapes["Metal3"]:
            for space in self.metals["Metal3"].spaces:
                candidates |= {other.x1 + space, other.x0 - space - width}
        candidates = {snap(value) for value in candidates for snap in (self.down, self.up)}
        first = None
        for x0 in sorted(candidates, key=lambda x0: (abs(x0 - prefer), x0)):
            if x0 < low or x0 > high:
                continue
            box = column.moved(x0, 0)
            shapes = [("Metal3", box)]
            for layer, y0, rows, owner in ends:
                cut = self.cuts[layer]
                cols = plan.cuts
                left = x0 + self.offset(width, cut.extent(cols, rows))
                shapes += [(layer, via) for via in self.array(layer, left, y0, cols, rows)]
            if extend is not None:
                shapes += self.extension(extend, [shape for layer, shape in shapes if layer == "Via2"])
            found = next((hit for layer, shape in shapes if (hit := self.blocker(layer, shape, plan.net))), None)
            if found:
                first = first or found
                continue
            for layer, shape in shapes:
                self.put(layer, shape, plan.net)
            for layer, y0, rows, owner in ends:
                if owner is not None:
                    owner.vias += [shape for name, shape in shapes if name == layer and shape.y0 >= y0
                                   and shape.y1 <= y0 + self.cuts[layer].extent(rows, plan.cuts)]
            return
        reason = f"no free Metal3 column for its riser {what} between x {um(low)} and {um(high + width)} µm"
        if first:
            reason += f" (blocked by {self.describe(first)})"
        raise UnroutedNet(plan.net, reason)

    def extension(self, track: Track, vias: list[Box]) -> list[tuple[str, Box]]:
        # run the track's Metal2 on to a riser that lands beside its channel
        end = self.cuts["Via2"].end
        base = track.box
        reach = Box(min(via.x0 for via in vias) - end, track.y0, max(via.x1 for via in vias) + end, track.y1)
        if reach.x0 >= base.x0 and reach.x1 <= base.x1:
            return []
        return [("Metal2", Box(min(reach.x0, base.x0), track.y0, max(reach.x1, base.x1), track.y1))]

    def track_x(self, plan: NetPlan, width: int) -> int:
        xs = [(via.x0 + via.x1) // 2 for track in plan.tracks for via in track.vias]
        return (sum(xs) // len(xs) if xs else self.cell.width // 2) - width // 2

    def land_anchors(self, plan: NetPlan) -> None:
        width = self.plan_width(plan)
        via2 = self.cuts["Via2"]

        # land pads on their Metal3
        for pad in plan.pads:
            trunk = self.nearest_trunk(plan.net, pad.box.y1)
            prefer = min(max(self.track_x(plan, width), pad.box.x0), pad.box.x1 - width)
            self.riser(plan, [self.trunk_end(trunk, plan.cuts)], (pad.box.y0, pad.box.y1),
                       pad.box.x0, pad.box.x1 - width, prefer, "from its pad")

        # land the core pin on its Metal3 stub or its Metal2
        core = plan.core
        if core is None:
            return
        trunk = self.nearest_trunk(plan.net, core.box.y0)
        if core.layer == "Metal3":
            low = min(core.box.x0, core.box.x0 - self.offset(width, core.box.width))
            high = max(core.box.x1 - width, low)
            self.riser(plan, [self.trunk_end(trunk, plan.cuts)], (core.box.y0, core.box.y1), low, high,
                       low + self.offset(high - low, 0), "from its core pin")
        elif core.layer == "Metal2":
            inner = self.offset(width, via2.extent(plan.cuts))
            low = core.box.x0 + via2.end - inner
            high = core.box.x1 - via2.end - via2.extent(plan.cuts) - inner
            ends = [self.trunk_end(trunk, plan.cuts), ("Via2", core.box.y0 + via2.end, 1, None)]
            self.riser(plan, ends, None, low, high, low + self.offset(high - low, 0), "from its core pin")
        else:
            raise UnroutedNet(plan.net, f"its core pin is on {core.layer}, not Metal2 or Metal3")

    def join_trunks(self, plan: NetPlan) -> None:
        trunks = sorted((trunk for trunk in self.trunks if trunk.net == plan.net), key=lambda trunk: trunk.y0)
        width = self.plan_width(plan)
        for lower, upper in zip(trunks, trunks[1:]):
            ends = [self.trunk_end(lower, plan.cuts), self.trunk_end(upper, plan.cuts)]
            self.riser(plan, ends, None, 0, self.cell.width, self.track_x(plan, width),
                       f"between its trunks at y {um(lower.y0)} and {um(upper.y0)} µm")

    def raise_track(self, plan: NetPlan, track: Track) -> None:
        trunk = self.nearest_trunk(plan.net, (track.y0 + track.y1) // 2)
        via2 = self.cuts["Via2"]
        width = self.plan_width(plan)
        xs = [(via.x0 + via.x1) // 2 for via in track.vias]
        landing = track.y0 + self.offset(track.y1 - track.y0, via2.size)
        ends = [self.trunk_end(trunk, plan.cuts), ("Via2", landing, 1, track)]
        self.riser(plan, ends, None, track.channel.x0 - REACH, track.channel.x1 - width + REACH,
                   sum(xs) // len(xs) - width // 2, f"from its track in {track.name}", extend=track)

    # tracks and trunks

    def draw_track(self, track: Track) -> None:
        end = max(self.cuts["Via1"].end, self.cuts["Via2"].end)
        box = Box(min(via.x0 for via in track.vias) - end, track.y0, max(via.x1 for via in track.vias) + end, track.y1)
        box = self.to_area(box, "Metal2", vertical=False)
        found = self.blocker("Metal2", box, track.net)
        if found:
            raise UnroutedNet(track.net, f"its Metal2 track in {track.name} clashes with {self.describe(found)}")
        self.put("Metal2", box, track.net)
        track.box = box

    def draw_trunk(self, trunk: Trunk) -> None:
        via3, via4 = self.cuts["Via3"], self.cuts["Via4"]
        if not trunk.vias:
            raise UnroutedNet(trunk.net, f"nothing reached its trunk at y {um(trunk.y0)} µm")
        rows = trunk.cuts
        x0 = min(via.x0 for via in trunk.vias) - via3.end
        x1 = max(via.x1 for via in trunk.vias) + via3.end

        # make room for a few Via4 columns under a rail
        if trunk.kind == "rail":
            x1 = max(x1, x0 + via4.extent(3) + 2 * via4.end)
        box = self.to_area(Box(x0, trunk.y0, x1, trunk.y1), "Metal4", vertical=False)
        found = self.blocker("Metal4", box, trunk.net)
        if found:
            raise UnroutedNet(trunk.net, f"its Metal4 trunk at y {um(trunk.y0)} µm clashes with "
                                         f"{self.describe(found)}")
        self.put("Metal4", box, trunk.net)

        if trunk.kind == "rail":
            step = via4.size + via4.space
            cols = (box.width - 2 * via4.end + via4.space) // step
            left = box.x0 + self.offset(box.width, via4.extent(cols, rows))
            bottom = trunk.y0 + self.offset(trunk.y1 - trunk.y0, via4.extent(rows, cols))
            for via in self.array("Via4", left, bottom, cols, rows):
                self.put("Via4", via, trunk.net)
        elif trunk.kind == "bias":
            self.draw_bias_stack(trunk, rows)

    def draw_bias_stack(self, trunk: Trunk, rows: int) -> None:
        via4, top1, top2 = self.cuts["Via4"], self.top_vias["TopVia1"], self.top_vias["TopVia2"]
        first = min(trunk.vias)
        cluster = via4.extent(rows)
        vias = self.array("Via4", first.x0, first.y0, rows, rows)

        # put TopVia2 on the row under the bias track and TopVia1 below it
        row = trunk.anchor.box
        x2 = self.down(first.x0 + cluster // 2 - top2.size // 2)
        y2 = row.y0 + self.offset(row.height, top2.size)
        via2 = Box(x2, y2, x2 + top2.size, y2 + top2.size)
        x1, y1 = x2 + self.offset(top2.size, top1.size), y2 + self.offset(top2.size, top1.size)
        via1 = Box(x1, y1, x1 + top1.size, y1 + top1.size)

        # size the Metal5 and TopMetal1 landings
        cover = Box(first.x0, first.y0, first.x0 + cluster, first.y0 + cluster).grown(via4.end)
        landing5 = self.to_area(cover.union(via1.grown(top1.below)), "Metal5", vertical=True)
        landing1 = via1.grown(top1.above).union(via2.grown(top2.below))
        short = max(0, self.metals["TopMetal1"].width - min(landing1.width, landing1.height))
        landing1 = landing1.grown(self.up(-(-short // 2)))

        shapes = [("Via4", via) for via in vias]
        shapes += [("Metal5", landing5), ("TopVia1", via1), ("TopMetal1", landing1), ("TopVia2", via2)]
        for layer, shape in shapes:
            found = self.blocker(layer, shape, trunk.net)
            if found:
                raise UnroutedNet(trunk.net, f"its bias stack {layer} clashes with {self.describe(found)}")
            self.put(layer, shape, trunk.net)
