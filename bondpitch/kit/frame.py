# Pad frame reader

import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from bondpitch.kit.kit import KitError, kit_file
from bondpitch.kit.layers import load_layers
from bondpitch.kit.rules import Rules
from bondpitch.layout.geometry import Box

LEF = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"
GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"

FRAME_CELL = "sg13g2_IOPadIn"
FILLER_CELL = "sg13g2_Filler200"
SITE = "sg13g2_ioSite"
RING_LAYERS = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
RAIL_LAYERS = ("Metal5", "TopMetal1", "TopMetal2")

# Spacing rules between our shapes (key) and kit shapes at a cell side.
# Where the kit gives a thin-oxide and a thick-oxide value, the larger one is
# taken, because our pad-side devices are sg13_hv. A wide-line rule is a pair
# of the spacing and its width limit, and it applies only to kit shapes wider
# than that limit, which is found as the kit deck does (shrink and regrow by
# half the limit); the parallel-run condition is not checked, so the keep-out
# is larger than needed. NWell takes the different-net spacing (NW.b1),
# because a kit well may sit on another supply.
WELL_TO_ACTIV = ("NW.d", "NW.d1", "NW.f", "NW.f1")
M1_SPACINGS = ("M1.b", ("M1.e", "M1.e_w"), ("M1.f", "M1.f_w"))
MN_SPACINGS = ("Mn.b", ("Mn.e", "Mn.e_w"), ("Mn.f", "Mn.f_w"))
SIDE_SPACINGS = {
    "NWell": {"NWell": ("NW.b1",), "Activ": WELL_TO_ACTIV},
    "Activ": {"Activ": ("Act.b",), "NWell": WELL_TO_ACTIV, "pSD": ("pSD.d",), "GatPoly": ("Gat.d",),
              "ThickGateOx": ("TGO.b",)},
    "pSD": {"pSD": ("pSD.b",), "Activ": ("pSD.d",)},
    "GatPoly": {"GatPoly": ("Gat.b",), "Activ": ("Gat.d",), "ThickGateOx": ("TGO.d",)},
    "ThickGateOx": {"ThickGateOx": ("TGO.e",), "Activ": ("TGO.b",), "GatPoly": ("TGO.d",)},
    "Cont": {"Cont": ("Cnt.b",)},
    "Metal1": {"Metal1": M1_SPACINGS},
    "Via1": {"Via1": ("V1.b",)},
    "Metal2": {"Metal2": MN_SPACINGS},
    "Via2": {"Via2": ("Vn.b",)},
    "Metal3": {"Metal3": MN_SPACINGS},
    "Via3": {"Via3": ("Vn.b",)},
    "Metal4": {"Metal4": MN_SPACINGS},
    "Via4": {"Via4": ("Vn.b",)},
    "Metal5": {"Metal5": MN_SPACINGS},
    "TopVia1": {"TopVia1": ("TV1.b",)},
    "TopMetal1": {"TopMetal1": ("TM1.b",)},
    "TopVia2": {"TopVia2": ("TV2.b",)},
    "TopMetal2": {"TopMetal2": ("TM2.b", ("TM2.bR", "TM2.bR_w"))},
}

# spacing of our own non-rail shapes to the kit's rails and pins on a layer
METAL_SPACINGS = {
    "Metal2": ("Mn.b", "Mn.e", "Mn.f"),
    "Metal3": ("Mn.b", "Mn.e", "Mn.f"),
    "Metal4": ("Mn.b", "Mn.e", "Mn.f"),
    "Metal5": ("Mn.b", "Mn.e", "Mn.f"),
    "TopMetal1": ("TM1.b",),
    "TopMetal2": ("TM2.b",),
}


@dataclass(frozen=True)
class Site:
    name: str
    width: int
    height: int


@dataclass(frozen=True)
class PinShape:
    name: str
    rects: tuple[tuple[str, Box], ...]

    @property
    def layers(self) -> list[str]:
        return list(dict.fromkeys(layer for layer, _ in self.rects))

    def on(self, layer: str) -> list[Box]:
        return [box for name, box in self.rects if name == layer]


@dataclass(frozen=True)
class CorePin:
    metal2: Box
    stub: Box

    @property
    def x(self) -> int:
        return (self.metal2.x0 + self.metal2.x1) // 2

    @property
    def width(self) -> int:
        return self.metal2.width

    @property
    def height(self) -> int:
        return self.metal2.height

    def placed(self, x: int) -> tuple[Box, Box]:
        shift = x - self.x
        return self.metal2.moved(shift, 0), self.stub.moved(shift, 0)


@dataclass(frozen=True)
class Keepout:
    layer: str
    y0: int
    y1: int
    depth: int

    def __iter__(self):
        return iter((self.layer, self.y0, self.y1, self.depth))


@dataclass(frozen=True)
class BiasTrack:
    track: tuple[int, int]
    windows: dict[str, tuple[int, int]]
    via: tuple[int, int]


@dataclass
class Frame:
    pitch: int
    height: int
    site: Site
    tracks: dict[str, list[tuple[str, int, int]]]
    pad: PinShape
    core_pin: CorePin
    obstruction: int | None
    keepouts: list[Keepout] = field(default_factory=list)
    bias: BiasTrack | None = None

    def margin(self, layer: str) -> int:
        depths = [keepout.depth for keepout in self.keepouts if keepout.layer == layer]
        if not depths:
            raise KitError(f"the frame has no side keep-out for layer {layer}")
        return max(depths)

    def depth(self, layer: str, y0: int, y1: int) -> int:
        depths = [k.depth for k in self.keepouts if k.layer == layer and k.y0 < y1 and y0 < k.y1]
        return max(depths, default=0)

    @property
    def bias_window(self) -> BiasTrack:
        if self.bias is None:
            raise KitError("the frame has no bias track, because the LEF gives no TopMetal2 obstruction")
        return self.bias


# LEF reading

@dataclass
class Macro:
    name: str
    size: tuple[Decimal, Decimal] | None = None
    site: str | None = None
    pins: dict[str, list[tuple[str, tuple[Decimal, ...]]]] = field(default_factory=dict)
    obstructions: list[tuple[str, tuple[Decimal, ...]]] = field(default_factory=list)


@dataclass
class Lef:
    path: str
    sites: dict[str, tuple[Decimal, Decimal]]
    macros: dict[str, Macro]

    def macro(self, name: str) -> Macro:
        if name not in self.macros:
            raise KitError(f"macro {name} is not in {self.path}")
        return self.macros[name]


def _number(word: str, where: str) -> Decimal:
    try:
        return Decimal(word)
    except ArithmeticError:
        raise KitError(f"{where}: {word!r} is not a number") from None


def read_lef(path: Path) -> Lef:
    text = Path(path).read_text()
    sites: dict[str, tuple[Decimal, Decimal]] = {}
    macros: dict[str, Macro] = {}
    site = None
    macro = None
    pin = None
    in_obs = False
    layer = None

    for words in _tokens(text):
        keyword = words[0]
        where = f"{path}: {' '.join(words)}"

        # track the block we are in
        if keyword == "SITE" and macro is None:
            site = words[1]
        elif keyword == "MACRO":
            macro = Macro(words[1])
            macros[macro.name] = macro
        elif keyword == "PIN" and macro is not None and pin is None and not in_obs:
            pin = words[1]
            macro.pins.setdefault(pin, [])
        elif keyword == "OBS" and macro is not None:
            in_obs = True
            layer = None
        elif keyword == "END":
            name = words[1] if len(words) > 1 else None
            if pin is not None and name == pin:
                pin = None
            elif macro is not None and name == macro.name:
                macro = None
            elif site is not None and name == site:
                site = None
            elif in_obs and name is None:
                in_obs = False

        # read sizes, layers and rectangles
        elif keyword == "SIZE" and len(words) >= 4 and words[2] == "BY":
            size = (_number(words[1], where), _number(words[3], where))
            if macro is not None:
                macro.size = size
            elif site is not None:
                sites[site] = size
        elif keyword == "SITE" and macro is not None:
            macro.site = words[1]
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword == "RECT" and macro is not None:
            numbers = words[3:] if words[1] == "MASK" else words[1:]
            if len(numbers) != 4 or layer is None:
                raise KitError(f"{where}: unreadable rectangle")
            rect = tuple(_number(word, where) for word in numbers)
            if in_obs:
                macro.obstructions.append((layer, rect))
            elif pin is not None:
                macro.pins[pin].append((layer, rect))

    return Lef(str(path), sites, macros)


def _tokens(text: str):
    # one list of words per LEF statement, with END lines kept apart
    text = re.sub(r"#[^\n]*", "", text)
    for line in text.splitlines():
        words = line.replace(";", " ; ").split()
        statement = []
        for word in words:
            if word == ";":
                if statement:
                    yield statement
                statement = []
            else:
                statement.append(word)
        if statement:
            yield statement


def _nm(value: Decimal) -> int:
    scaled = value * 1000
    if scaled != scaled.to_integral_value():
        raise KitError(f"LEF value {value} is not a whole number of nanometres")
    return int(scaled)


def _box(rect: tuple[Decimal, ...]) -> Box:
    x0, y0, x1, y1 = (_nm(value) for value in rect)
    return Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


# frame assembly

def load_frame(root: Path, rules: Rules, cells: tuple[str, ...] | None = None) -> Frame:
    lef = read_lef(kit_file(root, LEF))
    frame = frame_from_lef(lef)
    frame.keepouts = side_keepouts(root, lef, rules, frame, cells)
    if frame.obstruction is not None:
        frame.bias = bias_track(frame, rules)
    return frame


def frame_from_lef(lef: Lef) -> Frame:
    macro = lef.macro(FRAME_CELL)
    if macro.size is None:
        raise KitError(f"macro {FRAME_CELL} in {lef.path} has no SIZE")
    if SITE not in lef.sites:
        raise KitError(f"site {SITE} is not in {lef.path}")
    if macro.site != SITE:
        raise KitError(f"macro {FRAME_CELL} in {lef.path} is not on site {SITE}")
    site_width, site_height = lef.sites[SITE]
    site = Site(SITE, _nm(site_width), _nm(site_height))

    # take the pitch and height from the macro and its site
    pitch = _nm(macro.size[0])
    height = _nm(macro.size[1])
    if height % site.height:
        raise KitError(f"macro {FRAME_CELL} height {height} nm is not a whole number of {SITE} rows")
    height = height // site.height * site.height

    # copy the ring tracks layer by layer
    tracks: dict[str, list[tuple[str, int, int]]] = {layer: [] for layer in RING_LAYERS}
    for net in ("iovss", "iovdd", "vdd", "vss"):
        if net not in macro.pins:
            raise KitError(f"pin {net} of macro {FRAME_CELL} is not in {lef.path}")
        for layer, rect in macro.pins[net]:
            if layer not in tracks:
                continue
            box = _box(rect)
            if box.x0 != 0 or box.x1 != pitch:
                raise KitError(f"pin {net} of {FRAME_CELL} on {layer} does not span the cell ({box})")
            tracks[layer].append((net, box.y0, box.y1))
    for layer, entries in tracks.items():
        if not entries:
            raise KitError(f"macro {FRAME_CELL} has no ring track on {layer} in {lef.path}")
        entries.sort(key=lambda entry: entry[1])

    pad = _pin_shape(lef, macro, "pad")
    core = _pin_shape(lef, macro, "p2c")
    metal2 = core.on("Metal2")
    stub = core.on("Metal3")
    if len(metal2) != 1 or len(stub) != 1:
        raise KitError(f"pin p2c of {FRAME_CELL} is not one Metal2 rectangle and one Metal3 stub")
    core_pin = CorePin(metal2[0], stub[0])
    if core_pin.metal2.y1 != height or core_pin.stub.y1 != height:
        raise KitError(f"pin p2c of {FRAME_CELL} does not reach the top edge")

    # take the TopMetal2 obstruction top
    tops = [_box(rect).y1 for layer, rect in macro.obstructions if layer == "TopMetal2"]
    obstruction = max(tops) if tops else None

    return Frame(pitch, height, site, tracks, pad, core_pin, obstruction)


def _pin_shape(lef: Lef, macro: Macro, name: str) -> PinShape:
    if name not in macro.pins or not macro.pins[name]:
        raise KitError(f"pin {name} of macro {macro.name} is not in {lef.path}")
    return PinShape(name, tuple((layer, _box(rect)) for layer, rect in macro.pins[name]))


def rail_bands(frame: Frame, layer: str = "Metal5") -> dict[str, list[tuple[int, int]]]:
    bands: dict[str, list[tuple[int, int]]] = {}
    for net, y0, y1 in frame.tracks[layer]:
        bands.setdefault(net, []).append((y0, y1))
    return bands


# side keep-outs

def side_keepouts(root: Path, lef: Lef, rules: Rules, frame: Frame,
                  cells: tuple[str, ...] | None = None) -> list[Keepout]:
    import klayout.db as db

    gds = kit_file(root, GDS)
    layers = load_layers(root)
    if cells is None:
        cells = (FRAME_CELL, FILLER_CELL)
    for name in cells:
        lef.macro(name)

    # split each rule list into a plain spacing and wide-line spacings
    plain: dict[str, dict[str, int]] = {}
    wide: dict[str, dict[str, list[tuple[int, int]]]] = {}
    for ours, theirs in SIDE_SPACINGS.items():
        for kit, names in theirs.items():
            simple = [name for name in names if isinstance(name, str)]
            plain.setdefault(ours, {})[kit] = rules.largest(*simple)
            for name, limit in (name for name in names if not isinstance(name, str)):
                wide.setdefault(ours, {}).setdefault(kit, []).append((rules.nm(name), rules.nm(limit)))
    strip = max([value for entry in plain.values() for value in entry.values()] +
                [value for entry in wide.values() for pairs in entry.values() for value, _ in pairs])

    layout = db.Layout()
    layout.read(str(gds))
    if abs(layout.dbu - 0.001) > 1e-12:
        raise KitError(f"{gds} has a database unit of {layout.dbu} µm, not 0.001")

    kit_layers = sorted({kit for entry in SIDE_SPACINGS.values() for kit in entry})
    keepouts: list[Keepout] = []
    for name in cells:
        if not layout.has_cell(name):
            raise KitError(f"cell {name} is not in {gds}")
        cell = layout.cell(name)
        macro = lef.macro(name)
        width = _nm(macro.size[0])
        height = _nm(macro.size[1])
        sides = {
            "left": db.Region(db.Box(-strip * 4, -strip, strip, height + strip)),
            "right": db.Region(db.Box(width - strip, -strip, width + strip * 4, height + strip)),
        }
        for kit in kit_layers:
            number, datatype = layers[kit]
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            shapes = db.Region(cell.begin_shapes_rec(index))
            shapes.merge()

            # pair each kit shape class with the spacing our layers keep from it
            classes = []
            for ours in spacing_layers(kit):
                classes.append((ours, shapes, plain[ours][kit]))
                for value, limit in wide.get(ours, {}).get(kit, []):
                    wide_shapes = shapes.sized(-(limit // 2)).sized(limit // 2) & shapes
                    classes.append((ours, wide_shapes, value))

            # measure each side strip as horizontal bands
            for ours, region, gap in classes:
                for side, window in sides.items():
                    for polygon in (region & window).each():
                        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                            bbox = piece.bbox()
                            reach = -bbox.left if side == "left" else bbox.right - width
                            depth = rules.snap_up(reach + gap)
                            if depth > 0:
                                keepouts.append(Keepout(ours, max(0, bbox.bottom - gap),
                                                        min(frame.height, bbox.top + gap), depth))

    # keep half of every spacing along the whole side, for our own cells abutting in any flip
    for ours in plain:
        values = [plain[ours][kit] for kit in plain[ours]]
        values += [plain[other][ours] for other in plain if ours in plain[other]]
        values += [value for pairs in wide.get(ours, {}).values() for value, _ in pairs]
        largest = max(values)
        keepouts.append(Keepout(ours, 0, frame.height, rules.snap_up(-(-largest // 2))))

    return _merge_keepouts(keepouts)


def spacing_layers(kit: str) -> list[str]:
    return [ours for ours, theirs in SIDE_SPACINGS.items() if kit in theirs]


def _merge_keepouts(keepouts: list[Keepout]) -> list[Keepout]:
    # drop bands covered by a deeper one and join touching bands of one depth
    result: list[Keepout] = []
    for layer in sorted({k.layer for k in keepouts}):
        entries = sorted((k for k in keepouts if k.layer == layer), key=lambda k: (k.depth, k.y0))
        by_depth: dict[int, list[list[int]]] = {}
        for keepout in entries:
            spans = by_depth.setdefault(keepout.depth, [])
            if spans and keepout.y0 <= spans[-1][1]:
                spans[-1][1] = max(spans[-1][1], keepout.y1)
            else:
                spans.append([keepout.y0, keepout.y1])
        kept: list[Keepout] = []
        for depth in sorted(by_depth, reverse=True):
            for y0, y1 in by_depth[depth]:
                if any(k.y0 <= y0 and y1 <= k.y1 for k in kept):
                    continue
                kept.append(Keepout(layer, y0, y1, depth))
        result.extend(sorted(kept, key=lambda k: (k.y0, k.y1, k.depth)))
    return result


# bias track

def bias_track(frame: Frame, rules: Rules) -> BiasTrack:
    if frame.obstruction is None:
        raise KitError(f"the LEF gives no TopMetal2 obstruction for {FRAME_CELL}, so the bias track has no place")

    # place the track one spacing above the obstruction
    bottom = rules.snap_up(frame.obstruction + rules.nm("TM2.b"))

    # find the free band on Metal5 and TopMetal1 that the track crosses
    windows = {}
    for layer in ("Metal5", "TopMetal1"):
        below = [y1 for _, _, y1 in frame.tracks[layer] if y1 <= bottom]
        above = [y0 for _, y0, _ in frame.tracks[layer] if y0 > bottom]
        if not below or not above:
            raise KitError(f"no free {layer} band around the bias track at {bottom} nm")
        gap = rules.largest(*METAL_SPACINGS[layer])
        low = rules.snap_up(max(below) + gap)
        high = min(above) - gap
        high -= high % rules.grid_nm
        if high - low < rules.nm("TM1.a" if layer == "TopMetal1" else "Mn.a"):
            raise KitError(f"the {layer} window for the bias stack ({low} to {high} nm) is too narrow")
        windows[layer] = (low, high)

    # land one TopVia2 row in the TopMetal1 window and cover it with the track
    landing = windows["TopMetal1"]
    via_bottom = landing[0] + rules.nm("TV2.c")
    via_top = via_bottom + rules.nm("TV2.a")
    if via_top + rules.nm("TV2.c") > landing[1]:
        raise KitError("a TopVia2 row does not fit the TopMetal1 window of the bias stack")
    if via_bottom - rules.nm("TV2.d") < bottom:
        raise KitError("the bias track does not enclose its TopVia2 row")
    top = max(bottom + rules.nm("TM2.a"), via_top + rules.nm("TV2.d"))

    # keep clear of any TopMetal2 track above
    for net, y0, _ in frame.tracks["TopMetal2"]:
        if y0 >= bottom and y0 - top < rules.nm("TM2.b"):
            raise KitError(f"the bias track ({bottom} to {top} nm) is too close to the {net} TopMetal2 track")
    if top > frame.height:
        raise KitError("the bias track does not fit below the top edge")

    return BiasTrack((bottom, top), windows, (via_bottom, via_top))


def macro_width(root: Path, name: str) -> int:
    macro = read_lef(kit_file(root, LEF)).macro(name)
    if macro.size is None:
        raise KitError(f"macro {name} has no SIZE in the kit LEF")
    return _nm(macro.size[0])
