# PNP array compactor

from dataclasses import dataclass
from fractions import Fraction
from functools import lru_cache

from bondpitch.kit.kit import kit_root
from bondpitch.kit.magic import PnpRecognition, load_pnp_recognition
from bondpitch.layout.geometry import Box, Drawing
from bondpitch.layout.placed import Channel, PlacedBlock, Terminal
from bondpitch.layout.rules_view import CompactError, Rules, bounding_box, track_height
from bondpitch.stick.model import BIPOLAR_KINDS, Block, Contact, Row

LAYERS = ("Activ", "pSD", "NWell", "nBuLay", "Cont", "Metal1")
COLLECTOR = "iovss"


@lru_cache(maxsize=1)
def kit_recognition() -> PnpRecognition:
    return load_pnp_recognition(kit_root())


@dataclass
class _Unit:
    net: str
    column: int
    row: int


class _Array:
    def __init__(self, block: Block, rules: Rules, recognition: PnpRecognition):
        self.block = block
        self.rules = rules
        self.recognition = recognition
        self.strip = block.strips[0]
        self.rows: list[Row] = block.arrays[self.strip.name]
        self.count = len(self.rows[0].entries)
        self.units = [_Unit(entry.net, column, row) for row, found in enumerate(self.rows)
                      for column, entry in enumerate(found.entries) if isinstance(entry, Contact)]
        self.shapes: list[tuple[str, Box, str | None]] = []
        self.emitters: list[Box] = []
        self.taps: list[Box] = []
        self.terminals: list[tuple[str, Box, int]] = []
        self.channels: list[tuple[int, Box]] = []

    def add(self, layer: str, box: Box, net: str | None = None):
        self.shapes.append((layer, box, net))

    # Unit checks

    def check_unit(self):
        r = self.rules
        strip = self.strip
        for name, value in (("w", strip.w), ("l", strip.l)):
            if value % r.grid:
                raise CompactError(f"strip '{strip.name}': {name}={value} nm is off the {r.grid} nm grid")
        if not strip.well:
            raise CompactError(f"strip '{strip.name}': a {strip.kind} strip needs a base net")

        # The nBuLay that marks an emitter for Magic covers the emitter exactly. Keeping it NBL.a wide both
        # ways also keeps it overlapping the nBuLay that the deck derives 1 um inside a wide base well.
        if min(strip.w, strip.l) < r("NBL.a"):
            raise CompactError(f"strip '{strip.name}': emitter {strip.w} x {strip.l} nm is under NBL.a "
                               f"({r('NBL.a')} nm), the least nBuLay that marks it for Magic")
        limit = 2 * self.recognition.narrow
        if min(strip.w, strip.l) >= limit:
            raise CompactError(f"strip '{strip.name}': the nBuLay over a {strip.w} x {strip.l} nm emitter is "
                               f"{limit} nm or more in both directions, so Magic would not extract a pnpMPA "
                               f"({self.recognition.source})")

    def check_centroids(self):
        for centroid in self.block.centroids:
            centres = {}
            for net in centroid.nets:
                found = [unit for unit in self.units if unit.net == net]
                if not found:
                    raise CompactError(f"block '{self.block.name}', line {centroid.line}: centroid net {net} "
                                       "has no unit in the array")
                centres[net] = (Fraction(sum(unit.column for unit in found), len(found)),
                                Fraction(sum(unit.row for unit in found), len(found)))
            if len(set(centres.values())) > 1:
                where = "; ".join(f"{net} at column {float(x + 1):g}, row {float(y + 1):g}"
                                  for net, (x, y) in centres.items())
                raise CompactError(f"block '{self.block.name}', line {centroid.line}: the units of "
                                   f"{', '.join(centroid.nets)} do not share one centroid ({where}, "
                                   "counted from the lower left)")

    # Shared geometry

    def cuts(self, length: int, space: int) -> list[tuple[int, int]]:
        # centre a row of contacts along a length, enclosed by Cnt.c
        r = self.rules
        size = r("Cnt.a")
        room = length - 2 * r("Cnt.c")
        count = max(1, (room + space) // (size + space))
        span = count * size + (count - 1) * space
        start = r("Cnt.c") + r.half(room - span)
        return [(start + k * (size + space), start + k * (size + space) + size) for k in range(count)]

    def crowd(self) -> int:
        try:
            return int(self.rules.rules["Cnt.b1_nr"])
        except KeyError as error:
            raise CompactError(f"rule Cnt.b1_nr is missing from the rule table ({error})") from None

    # Unit and tap drawing

    def emitter_cuts(self) -> tuple[list[tuple[int, int]], list[tuple[int, int]]]:
        r = self.rules
        across = self.cuts(self.strip.w, r("Cnt.b"))
        along = self.cuts(self.strip.l, r("Cnt.b"))
        # widen the spacing one way in an array of more than Cnt.b1_nr cuts each way
        if len(across) > self.crowd() and len(along) > self.crowd():
            across = self.cuts(self.strip.w, r("Cnt.b1"))
        return across, along

    def tap_width(self) -> int:
        r = self.rules
        # Keep a base tap at least NBL.a wide, as the strips' ntaps are.
        return max(r("NBL.a"), r("Cnt.a") + 2 * r("Cnt.c"), r("Act.a"), r.up(-(-r.area("Act.d") // self.strip.l)))

    def emitter_metal(self) -> Box:
        r = self.rules
        across, along = self.emitter_cuts()
        return self.lengthened(Box(across[0][0] - r("M1.c1"), along[0][0] - r("M1.c1"),
                                   across[-1][1] + r("M1.c1"), along[-1][1] + r("M1.c1")))

    def tap_metal(self, width: int) -> Box:
        r = self.rules
        metal = max(r("Cnt.a"), r("M1.a"))
        along = self.cuts(self.strip.l, r("Cnt.b"))
        x0 = r.half(width) - r.half(metal)
        return self.lengthened(Box(x0, along[0][0] - r("M1.c1"), x0 + metal, along[-1][1] + r("M1.c1")))

    def lengthened(self, metal: Box) -> Box:
        # lengthen short Metal1 downwards to its minimum area
        r = self.rules
        height = max(metal.height, r.up(-(-r.area("M1.d") // metal.width)))
        return Box(metal.x0, metal.y1 - height, metal.x1, metal.y1)

    def draw_emitter(self, x: int, y: int, net: str, reach: int) -> None:
        r = self.rules
        strip = self.strip
        emitter = Box(x, y, x + strip.w, y + strip.l)
        self.emitters.append(emitter)
        self.add("Activ", emitter, net)
        self.add("pSD", emitter.grown(r("pSD.c")))
        self.add("nBuLay", emitter)
        across, along = self.emitter_cuts()
        for x0, x1 in across:
            for y0, y1 in along:
                self.add("Cont", Box(x + x0, y + y0, x + x1, y + y1))
        self.add("Metal1", self.terminal(self.emitter_metal().moved(x, y), reach), net)

    def draw_tap(self, x: int, y: int, width: int, reach: int) -> None:
        r = self.rules
        net = self.strip.well
        tap = Box(x, y, x + width, y + self.strip.l)
        self.taps.append(tap)
        self.add("Activ", tap, net)
        metal = self.tap_metal(width).moved(x, y)
        cx0 = x + r.half(width) - r.half(r("Cnt.a"))
        for y0, y1 in self.cuts(self.strip.l, r("Cnt.b")):
            self.add("Cont", Box(cx0, y + y0, cx0 + r("Cnt.a"), y + y1))
        self.add("Metal1", self.terminal(metal, reach), net)

    def terminal(self, metal: Box, reach: int) -> Box:
        # run the Metal1 up to the channel over the row
        box = Box(metal.x0, metal.y0, metal.x1, reach)
        if box.width * box.height < self.rules.area("M1.d"):
            raise CompactError(f"strip '{self.strip.name}': a terminal of {box.width} x {box.height} nm is under M1.d")
        return box

    # Placement

    def spacing(self) -> tuple[int, int, int]:
        # emitter to tap space, tap width and the gap between emitters across
        r = self.rules
        width = self.tap_width()
        metal = self.emitter_metal()
        tap_metal = self.tap_metal(width)
        emitter_inset = min(metal.x0, self.strip.w - metal.x1)
        tap_inset = tap_metal.x0
        space = max(
            r("Act.b"),
            r("pSD.c") + r("pSD.d1"),
            r("M1.b") - emitter_inset - tap_inset,
            r("pSD.c") + r("Cnt.g1") - (r.half(width) - r.half(r("Cnt.a"))),
        )
        space = r.up(space)
        gap = max(2 * space + width, self.least())
        return r.half(gap - width), width, gap

    def least(self) -> int:
        # keep emitters apart for Magic and their nBuLay markers NBL.b apart
        r = self.rules
        return max(2 * self.recognition.reach + r.grid, r("NBL.b"))

    def build(self) -> None:
        r = self.rules
        strip = self.strip
        rows = len(self.rows)
        side, width, gap_x = self.spacing()
        pitch_x = strip.w + gap_x
        least = self.least()

        # Every row faces the channel above it, since terminals of two rows facing one channel from both
        # sides put stubs of different nets in one column.
        heights = []
        for found in self.rows:
            nets = {strip.well} | {entry.net for entry in found.entries if isinstance(entry, Contact)}
            heights.append(track_height(r, len(nets)))
        low = min(self.emitter_metal().y0, self.tap_metal(width).y0)

        # stack the rows, each gap wide enough for Magic and for its channel
        starts = [0]
        for gap in range(rows - 1):
            starts.append(starts[-1] + strip.l + max(least, heights[gap] + r("M1.b") - low))
        left = -side - width
        right = self.count * pitch_x - side
        inner = []
        for gap, height in enumerate(heights):
            bottom = starts[gap] + strip.l
            room = starts[gap + 1] + low - r("M1.b") - bottom if gap + 1 < rows else height
            y0 = bottom + r.half(room - height)
            inner.append(Box(left, y0, right, y0 + height))

        # units and the taps between them
        for row, start in enumerate(starts):
            reach = inner[row].y0
            for column, entry in enumerate(self.rows[row].entries):
                if isinstance(entry, Contact):
                    self.draw_emitter(column * pitch_x, start, entry.net, reach)
            for column in range(self.count + 1):
                self.draw_tap(column * pitch_x - side - width, start, width, reach)
        for row, box in enumerate(inner):
            for layer, shape, net in self.shapes:
                if layer == "Metal1" and shape.overlaps(box):
                    raise CompactError(f"strip '{strip.name}': Metal1 of {net} lies in the channel over row {row + 1}")

        # base well over the units, taps and inner channels
        well = bounding_box([box.grown(r("NW.c")) for box in self.emitters] + [box.grown(r("NW.e")) for box in self.taps]
                            + inner)
        self.add("NWell", well, strip.well)

        # collector ring in the substrate around the well
        markers = [shape for layer, shape, net in self.shapes if layer == "nBuLay"]
        hole = bounding_box([well.grown(r("NW.f"))] + [box.grown(r("NBL.f")) for box in markers]
                           + [box.grown(r("M1.b")) for box in inner])
        self.ring(hole, inner)

    def ring(self, hole: Box, inner: list[Box]) -> None:
        r = self.rules
        width = max(r("Cnt.a") + 2 * r("Cnt.c"), r("Act.a"), r.up(r("pSD.a") - 2 * r("pSD.c1")))
        outer = hole.grown(width)
        sides = {
            "bottom": Box(outer.x0, outer.y0, outer.x1, hole.y0),
            "top": Box(outer.x0, hole.y1, outer.x1, outer.y1),
            "left": Box(outer.x0, hole.y0, hole.x0, hole.y1),
            "right": Box(hole.x1, hole.y0, outer.x1, hole.y1),
        }
        for box in sides.values():
            self.add("Activ", box, COLLECTOR)
            self.add("pSD", box.grown(r("pSD.c1")))

        # contacts all round, the side columns a contact space from the rows
        size, space = r("Cnt.a"), r("Cnt.b")
        offset = r.half(width - size)
        inset = offset - r("M1.c1")
        for name in ("bottom", "top"):
            box = sides[name]
            y0 = box.y0 + offset
            for x0, x1 in self.cuts(box.width, space):
                self.add("Cont", Box(box.x0 + x0, y0, box.x0 + x1, y0 + size))
        for name in ("left", "right"):
            box = sides[name]
            low, high = box.y0 - offset + space, box.y1 + offset - space
            x0 = box.x0 + offset
            for y0, y1 in self.cuts(high - low + 2 * r("Cnt.c"), space):
                self.add("Cont", Box(x0, low - r("Cnt.c") + y0, x0 + size, low - r("Cnt.c") + y1))

        # Metal1 over the ring, reaching the outer channels at the bottom and top
        self.add("Metal1", Box(outer.x0 + inset, outer.y0, outer.x1 - inset, hole.y0 - inset), COLLECTOR)
        self.add("Metal1", Box(outer.x0 + inset, hole.y1 + inset, outer.x1 - inset, outer.y1), COLLECTOR)
        self.add("Metal1", Box(outer.x0 + inset, hole.y0 - inset, hole.x0 - inset, hole.y1 + inset), COLLECTOR)
        self.add("Metal1", Box(hole.x1 + inset, hole.y0 - inset, outer.x1 - inset, hole.y1 + inset), COLLECTOR)

        # channels, outer ones for the collector and inner ones in row order
        height = track_height(r, 1)
        below = Box(outer.x0, outer.y0 - height, outer.x1, outer.y0)
        above = Box(outer.x0, outer.y1, outer.x1, outer.y1 + height)
        boxes = [below] + inner + [above]
        self.channels = list(enumerate(boxes))

        # terminals face the channel they touch
        for layer, box, net in self.shapes:
            if layer != "Metal1":
                continue
            for index, channel in self.channels:
                if box.y1 == channel.y0 or box.y0 == channel.y1:
                    if channel.x0 <= box.x0 and box.x1 <= channel.x1:
                        self.terminals.append((net, box, index))


def _check_block(block: Block, layers) -> None:
    if len(block.strips) != 1 or block.strips[0].kind not in BIPOLAR_KINDS:
        raise CompactError(f"block '{block.name}': a {BIPOLAR_KINDS[0]} strip must be the only strip of its block")
    strip = block.strips[0]
    if not block.arrays.get(strip.name):
        raise CompactError(f"block '{block.name}': strip '{strip.name}' has no row")
    if block.tracks or block.combs:
        raise CompactError(f"block '{block.name}': track hints and combs are not taken in a {strip.kind} block")
    if layers is not None:
        for name in LAYERS:
            if name not in layers:
                raise CompactError(f"layer {name} is not in the kit's layer map")


def compact_array(block: Block, rules, layers=None, recognition: PnpRecognition | None = None) -> PlacedBlock:
    r = Rules(rules)
    _check_block(block, layers)
    array = _Array(block, r, recognition or kit_recognition())
    array.check_unit()
    array.check_centroids()
    array.build()

    # move everything to the block origin
    boxes = [box for _, box, _ in array.shapes] + [box for _, box in array.channels]
    dx = r.up(block.x) - min(box.x0 for box in boxes)
    dy = r.up(block.y) - min(box.y0 for box in boxes)
    drawing = Drawing(block.name)
    for layer, box, net in array.shapes:
        drawing.add(layer, box.moved(dx, dy), net)
    channels = [Channel(index, box.moved(dx, dy)) for index, box in array.channels]
    result = PlacedBlock(block.name, drawing, channels=channels)
    result.terminals = [Terminal(net, box.moved(dx, dy), index) for net, box, index in array.terminals]
    bounds = bounding_box([box.moved(dx, dy) for box in boxes])
    drawing.width, drawing.height = bounds.width, bounds.height
    return result
