# Stick compactor

from dataclasses import dataclass, field

from bondpitch.layout.geometry import Box, Drawing
from bondpitch.layout.matched import MismatchError, check_matches
from bondpitch.layout.placed import Band, Channel, PlacedBlock, Terminal
from bondpitch.layout.pnp import compact_array
from bondpitch.layout.rules_view import CompactError, Rules, bounding_box, track_height
from bondpitch.stick.model import BIPOLAR_KINDS, KINDS, MOS_KINDS, Block, Contact, Empty, Gate, Plain, Strip

LAYERS = ("Activ", "GatPoly", "PolyRes", "Cont", "Metal1", "pSD", "NWell", "ThickGateOx", "SalBlock", "EXTBlock")


@dataclass
class _Item:
    layer: str
    box: Box
    net: str | None = None
    tag: str = ""
    side: str = ""


@dataclass
class _Frame:
    strip: Strip
    items: list[_Item] = field(default_factory=list)
    below: int = 0
    above: int = 0


# Column order

@dataclass
class _Segment:
    entries: list[list]
    joined: list[list[bool]]

    def flipped(self) -> "_Segment":
        return _Segment([row[::-1] for row in self.entries], [row[::-1] for row in self.joined])

    def first(self) -> list:
        return [row[0] for row in self.entries]

    def last(self) -> list:
        return [row[-1] for row in self.entries]


def _shares(left: list, right: list) -> bool:
    contact = False
    for a, b in zip(left, right):
        if isinstance(a, Contact) and isinstance(b, Contact) and a.net == b.net:
            contact = True
        elif not (isinstance(a, Empty) and isinstance(b, Empty)):
            return False
    return contact


def _join(left: _Segment, right: _Segment, share: bool) -> _Segment:
    if share:
        entries = [a + b[1:] for a, b in zip(left.entries, right.entries)]
        joined = [a + b for a, b in zip(left.joined, right.joined)]
    else:
        entries = [a + b for a, b in zip(left.entries, right.entries)]
        joined = [a + [False] + b for a, b in zip(left.joined, right.joined)]
    return _Segment(entries, joined)


def order_columns(block: Block) -> tuple[list[list], list[list[bool]]]:
    rows = [block.rows[strip.name] for strip in block.strips]
    count = len(rows[0].entries)

    # cut where every strip breaks its diffusion
    segments = []
    start = 0
    for index in range(1, count + 1):
        if index == count or not any(row.joined[index - 1] for row in rows):
            segments.append(
                _Segment(
                    [row.entries[start:index] for row in rows],
                    [row.joined[start : index - 1] for row in rows],
                )
            )
            start = index

    # Keep a matched block's written order, because the greedy chain below would regroup its segments.
    chain = segments.pop(0)
    if block.matches:
        for segment in segments:
            chain = _join(chain, segment, _shares(chain.last(), segment.first()))
        return chain.entries, chain.joined

    # chain segments greedily, written order first
    while segments:
        choice = None
        for position, segment in enumerate(segments):
            for candidate in (segment, segment.flipped()):
                if _shares(chain.last(), candidate.first()):
                    choice = position, candidate
                    break
            if choice:
                break
        if choice:
            segments.pop(choice[0])
            chain = _join(chain, choice[1], True)
        else:
            chain = _join(chain, segments.pop(0), False)
    return chain.entries, chain.joined


# Column spacing

def diffusion_runs(entries: list, joined: list[bool]) -> list[list[int]]:
    runs = []
    for index, entry in enumerate(entries):
        if isinstance(entry, Empty):
            continue
        if runs and index > 0 and joined[index - 1]:
            runs[-1].append(index)
        else:
            runs.append([index])
    return runs


class _Columns:
    def __init__(self, block: Block, rules: Rules):
        self.rules = rules
        self.strips = block.strips
        self.combed = {comb.net for comb in block.combs}
        self.entries, self.joined = order_columns(block)
        self.count = len(self.entries[0])
        self.runs = [diffusion_runs(entries, joined) for entries, joined in zip(self.entries, self.joined)]
        self.centres = self._solve()

    def width(self, strip: Strip, entry) -> int:
        r = self.rules
        if isinstance(entry, Contact):
            return r("Cnt.a")
        if isinstance(entry, Gate):
            return strip.l
        if isinstance(entry, Plain) and strip.polarity == "r":
            return strip.l
        return 0

    def metal_width(self, strip: Strip, entry) -> int:
        # widen combed Metal1 to take Via1, and resistor heads to their head width
        r = self.rules
        width = max(r("Cnt.a"), r("M1.a"))
        if strip.polarity == "r":
            width = max(width, strip.head or 0)
        if isinstance(entry, Contact) and entry.net in self.combed:
            width = max(width, r("V1.a") + 2 * r("V1.c"))
        return r.up(width)

    def pad_width(self, strip: Strip) -> int:
        r = self.rules
        return max(strip.l, r("Cnt.a") + 2 * r("Cnt.d"))

    def left(self, strip: Strip, entry, centre: int) -> int:
        return centre - self.rules.half(self.width(strip, entry))

    def right(self, strip: Strip, entry, centre: int) -> int:
        return self.left(strip, entry, centre) + self.width(strip, entry)

    def end_extension(self, strip: Strip, entry) -> int:
        r = self.rules
        if strip.polarity == "r":
            return r("Cnt.d") if isinstance(entry, Contact) else 0
        if isinstance(entry, Contact):
            return r("Cnt.c")
        if isinstance(entry, Gate):
            return r("Act.c")
        return 0

    def _edge_gap(self, strip: Strip, a, b) -> int:
        r = self.rules
        kinds = {type(a), type(b)}
        if strip.polarity == "r":
            if kinds == {Contact, Plain}:
                return r("Rppd.c")
            raise CompactError(f"strip '{strip.name}': a resistor run must alternate heads and bodies")
        if kinds == {Contact, Gate}:
            return r("Cnt.f")
        if kinds == {Gate}:
            return r("Gat.b1") if strip.thick else r("Gat.b")
        if kinds == {Contact}:
            if a.net != b.net:
                raise CompactError(f"strip '{strip.name}': contacts {a.net} and {b.net} share one diffusion with no gate")
            return max(r("Cnt.b"), r("M1.b"))
        return 0

    def _solve(self) -> list[int]:
        r = self.rules
        needs = [dict() for _ in range(self.count)]

        def need(i: int, j: int, distance: int):
            needs[j][i] = max(needs[j].get(i, 0), distance)

        for strip, entries, runs in zip(self.strips, self.entries, self.runs):

            def half(entry, strip=strip):
                return r.half(self.width(strip, entry))

            def rest(entry, strip=strip):
                return self.width(strip, entry) - half(entry)

            # neighbours inside a run
            for run in runs:
                marked = [i for i in run if not (isinstance(entries[i], Plain) and strip.polarity != "r")]
                for i, j in zip(marked, marked[1:]):
                    a, b = entries[i], entries[j]
                    need(i, j, rest(a) + r.up(self._edge_gap(strip, a, b)) + half(b))
                if strip.polarity == "r":
                    if not isinstance(entries[run[0]], Contact) or not isinstance(entries[run[-1]], Contact):
                        raise CompactError(f"strip '{strip.name}': a resistor run must start and end with a head")
                    for i, j in zip(run, run[1:]):
                        if type(entries[i]) is type(entries[j]):
                            raise CompactError(f"strip '{strip.name}': a resistor run must alternate heads and bodies")

            # diffusion breaks
            space = r("Sal.d") if strip.polarity == "r" else r("Act.b")
            for first, second in zip(runs, runs[1:]):
                for i in first:
                    for j in second:
                        a, b = entries[i], entries[j]
                        distance = rest(a) + self.end_extension(strip, a) + space + self.end_extension(strip, b) + half(b)
                        need(i, j, distance)

            # gate pads and their Metal1
            gates = [i for i, entry in enumerate(entries) if isinstance(entry, Gate)]
            pad = self.pad_width(strip)
            metal = max(r("Cnt.a"), r("M1.a"))
            for i, j in zip(gates, gates[1:]):
                need(i, j, max(pad - r.half(pad) + r("Gat.b") + r.half(pad), metal - r.half(metal) + r("M1.b") + r.half(metal)))

            # diffusion contact Metal1
            contacts = [i for i, entry in enumerate(entries) if isinstance(entry, Contact)]
            for i, j in zip(contacts, contacts[1:]):
                left, right = self.metal_width(strip, entries[i]), self.metal_width(strip, entries[j])
                need(i, j, left - r.half(left) + r("M1.b") + r.half(right))

                # keep the Via1 columns of two combed contacts a via space apart
                if entries[i].net in self.combed and entries[j].net in self.combed:
                    need(i, j, r("V1.a") + r("V1.b"))

        centres = []
        for j in range(self.count):
            position = centres[-1] if centres else 0
            for i, distance in needs[j].items():
                position = max(position, centres[i] + distance)
            centres.append(position)
        return centres


# Strip drawing

def _contact_rows(rules: Rules, low: int, high: int, enclosure: int) -> list[tuple[int, int]]:
    size, space = rules("Cnt.a"), rules("Cnt.b")
    room = high - low - 2 * enclosure
    count = max(1, (room + space) // (size + space))
    span = count * size + (count - 1) * space
    start = low + enclosure + rules.half(room - span) if room >= span else low + enclosure
    return [(start + k * (size + space), start + k * (size + space) + size) for k in range(count)]


def _check_strip(strip: Strip, rules: Rules):
    r = rules
    if strip.kind not in KINDS:
        raise CompactError(f"strip '{strip.name}': unknown device kind '{strip.kind}'")
    for name, value in (("w", strip.w), ("l", strip.l)):
        if value % r.grid:
            raise CompactError(f"strip '{strip.name}': {name}={value} nm is off the {r.grid} nm grid")
    if strip.polarity == "r":
        if strip.w < r("Rppd.a"):
            raise CompactError(f"strip '{strip.name}': w={strip.w} nm is under Rppd.a ({r('Rppd.a')} nm)")
        if strip.l < r("Rppd.e"):
            raise CompactError(f"strip '{strip.name}': l={strip.l} nm is under Rppd.e ({r('Rppd.e')} nm)")
        return
    least = max(r("Act.a"), r("Cnt.a") + 2 * r("Cnt.c"))
    if strip.w < least:
        raise CompactError(f"strip '{strip.name}': finger width {strip.w} nm is under the minimum {least} nm")
    rule = {"hv_nmos": "Gat.a3", "hv_pmos": "Gat.a4", "hv_ncap": "Gat.a3", "hv_pcap": "Gat.a4"}.get(strip.kind, "Gat.a")
    if strip.l < r(rule):
        raise CompactError(f"strip '{strip.name}': gate length {strip.l} nm is under {rule} ({r(rule)} nm)")


def _draw_mos(frame: _Frame, columns: _Columns, index: int, rules: Rules):
    r = rules
    strip = frame.strip
    entries = columns.entries[index]
    centres = columns.centres
    w = strip.w
    items = frame.items
    metal = max(r("Cnt.a"), r("M1.a"))
    rows = _contact_rows(r, 0, w, r("Cnt.c"))
    metal_high = rows[-1][1] + r("M1.c1")
    has_gates = any(isinstance(entry, Gate) for entry in entries)

    # Raise the gate pads until their Metal1 clears the diffusion Metal1 by M1.b.
    # At the lv pitch Cnt.e alone leaves the two 95 nm apart sideways and 110 nm apart upwards.
    pad_low = w + max(
        r("Cnt.e"),
        r("Gat.d") + r("Cnt.d"),
        metal_high - w + r("M1.b") + r("M1.c1"),
        rows[-1][1] - w + r("Cnt.f") + r("Cnt.d"),
    )
    pad_high = pad_low + r("Cnt.a")
    metal_pad_low = pad_low - r("M1.c1")
    if has_gates:
        top = max(pad_high + r("Cnt.d"), pad_high + r("M1.c1"), metal_pad_low + r.up(-(-r.area("M1.d") // metal)))
        frame.above = top - w
        frame.below = r("Gat.c")
    else:
        frame.above = max(0, metal_high + r("M1.b") - w)
        frame.below = 0

    # lengthen short contact Metal1 to its minimum area
    frame.below = max(frame.below, r.up(-(-r.area("M1.d") // metal)) - metal_high)
    bottom, top = -frame.below, w + frame.above

    def contact_column(x0: int, net: str, tag: str, entry=None):
        for low, high in rows:
            items.append(_Item("Cont", Box(x0, low, x0 + r("Cnt.a"), high)))

        # keep combed Metal1 over the diffusion, since its band collects it there
        if entry is not None and entry.net in columns.combed:
            width = columns.metal_width(strip, entry)
            low = rows[0][0] - r("M1.c1")
            high = max(metal_high, low + r.up(-(-r.area("M1.d") // width)))
            mx0 = x0 + r.half(r("Cnt.a")) - r.half(width)
            items.append(_Item("Metal1", Box(mx0, low, mx0 + width, high), net, "comb"))
            return
        mx0 = x0 + r.half(r("Cnt.a")) - r.half(metal)
        items.append(_Item("Metal1", Box(mx0, bottom, mx0 + metal, metal_high), net, tag, "below"))

    # diffusion runs and contacts
    runs = []
    for run in columns.runs[index]:
        x0 = min(columns.left(strip, entries[i], centres[i]) - columns.end_extension(strip, entries[i]) for i in run)
        x1 = max(columns.right(strip, entries[i], centres[i]) + columns.end_extension(strip, entries[i]) for i in run)
        runs.append(Box(x0, 0, x1, w))
        items.append(_Item("Activ", runs[-1], None, strip.polarity + "fet"))
        for i in run:
            if isinstance(entries[i], Contact):
                contact_column(columns.left(strip, entries[i], centres[i]), entries[i].net, "contact", entries[i])

    # gates and pads
    pad = columns.pad_width(strip)
    gates = []
    for i, entry in enumerate(entries):
        if not isinstance(entry, Gate):
            continue
        x0 = columns.left(strip, entry, centres[i])
        gates.append(Box(x0, 0, x0 + strip.l, w))
        items.append(_Item("GatPoly", Box(x0, -r("Gat.c"), x0 + strip.l, pad_low - r("Cnt.d")), entry.net, f"gate{i}"))
        items.append(_Item("mark", Box(x0, 0, x0 + strip.l, w), None, strip.polarity + "gate"))
        px0 = centres[i] - r.half(pad)
        items.append(_Item("GatPoly", Box(px0, pad_low - r("Cnt.d"), px0 + pad, pad_high + r("Cnt.d")), entry.net))
        cx0 = centres[i] - r.half(r("Cnt.a"))
        items.append(_Item("Cont", Box(cx0, pad_low, cx0 + r("Cnt.a"), pad_high)))
        mx0 = centres[i] - r.half(metal)
        items.append(_Item("Metal1", Box(mx0, metal_pad_low, mx0 + metal, top), entry.net, "pad", "above"))

    # taps at both ends
    if strip.polarity == "n":
        _ptaps(frame, rules, runs, gates, entries, columns, index, contact_column)
    else:
        _ntaps(frame, rules, runs, gates, contact_column)

    # implants and wells
    thick = strip.thick
    activ = [item.box for item in items if item.layer == "Activ"]
    if strip.polarity == "p":
        enclose = r("pSD.i1") if thick else r("pSD.i")
        psd = bounding_box([box.grown(r("pSD.c")) for box in runs] + [box.grown(enclose) for box in gates])
        items.append(_Item("pSD", psd))
        ptype = [item.box for item in items if item.tag == "pfet"]
        ntaps = [item.box for item in items if item.tag == "ntap"]
        well = bounding_box(
            [box.grown(r("NW.c1") if thick else r("NW.c")) for box in ptype]
            + [box.grown(r("NW.e1") if thick else r("NW.e")) for box in ntaps]
        )
        items.append(_Item("NWell", well, strip.well))
    if thick:
        items.append(_Item("ThickGateOx", bounding_box([box.grown(r("TGO.a")) for box in activ] + [box.grown(r("TGO.c")) for box in gates])))

    # latch-up distance to the taps
    taps = sorted((item.box for item in items if item.tag in ("ptap", "ntap")), key=lambda box: box.x0)
    rule = "LU.b" if strip.polarity == "n" else "LU.a"
    reach = (taps[-1].x0 - taps[0].x1) // 2
    if reach > r(rule):
        raise CompactError(f"strip '{strip.name}': diffusion lies {reach} nm from its taps, over {rule} ({r(rule)} nm)")


def _tap_width(rules: Rules, strip: Strip, least: int) -> int:
    r = rules
    return max(least, r("Cnt.a") + 2 * r("Cnt.c"), r.up(-(-r.area("Act.d") // strip.w)))


def _ptaps(frame, rules, runs, gates, entries, columns, index, contact_column):
    r = rules
    strip = frame.strip
    w = strip.w
    thick = strip.thick
    gate_space = r("pSD.j1") if thick else r("pSD.j")
    implant = r("pSD.c1")
    contacts = [columns.left(strip, entry, columns.centres[i]) for i, entry in enumerate(entries) if isinstance(entry, Contact)]

    # size the tap so that its implant meets pSD.a and pSD.k
    width = _tap_width(r, strip, r("pSD.a") - 2 * implant)
    while (width + 2 * implant) * (w + 2 * implant) < r.area("pSD.k"):
        width += r.grid

    # place the left and right taps
    edge = min(runs[0].x0 - r("pSD.d"), runs[0].x0 - r("Act.b") + implant)
    if gates:
        edge = min(edge, gates[0].x0 - gate_space)
    if contacts:
        edge = min(edge, contacts[0] - r("Cnt.g1"))
    left = Box(edge - implant - width, 0, edge - implant, w)
    edge = max(runs[-1].x1 + r("pSD.d"), runs[-1].x1 + r("Act.b") - implant)
    if gates:
        edge = max(edge, gates[-1].x1 + gate_space)
    if contacts:
        edge = max(edge, contacts[-1] + r("Cnt.a") + r("Cnt.g1"))
    right = Box(edge + implant, 0, edge + implant + width, w)

    for box in (left, right):
        frame.items.append(_Item("Activ", box, "iovss", "ptap"))
        frame.items.append(_Item("pSD", box.grown(implant)))
        contact_column(box.x0 + r.half(box.width) - r.half(r("Cnt.a")), "iovss", "tap")


def _ntaps(frame, rules, runs, gates, contact_column):
    r = rules
    strip = frame.strip
    thick = strip.thick
    enclose = r("pSD.i1") if thick else r("pSD.i")
    # Keep an ntap at least NBL.a wide, because narrower ntaps draw deck errors on this kit.
    width = _tap_width(r, strip, r("NBL.a"))

    # keep the taps clear of the PMOS implant
    psd_left = min([runs[0].x0 - r("pSD.c")] + [box.x0 - enclose for box in gates])
    psd_right = max([runs[-1].x1 + r("pSD.c")] + [box.x1 + enclose for box in gates])
    edge = min(runs[0].x0 - r("Act.b"), psd_left - r("pSD.d1"), psd_left - r("Cnt.g1") - r("Cnt.c"))
    left = Box(edge - width, 0, edge, strip.w)
    edge = max(runs[-1].x1 + r("Act.b"), psd_right + r("pSD.d1"), psd_right + r("Cnt.g1") + r("Cnt.c"))
    right = Box(edge, 0, edge + width, strip.w)

    for box in (left, right):
        frame.items.append(_Item("Activ", box, strip.well, "ntap"))
        contact_column(box.x0 + r.half(box.width) - r.half(r("Cnt.a")), strip.well, "tap")


def _draw_rppd(frame: _Frame, columns: _Columns, index: int, rules: Rules):
    r = rules
    strip = frame.strip
    entries = columns.entries[index]
    centres = columns.centres
    w = strip.w
    items = frame.items
    metal = max(r("Cnt.a"), r("M1.a"))
    rows = _contact_rows(r, 0, w, r("Cnt.d"))
    metal_high = rows[-1][1] + r("M1.c1")
    frame.below = max(0, r.up(-(-r.area("M1.d") // metal)) - metal_high)
    frame.above = max(0, metal_high + r("M1.b") - w)

    for run in columns.runs[index]:
        poly = []
        for position, i in enumerate(run):
            entry = entries[i]
            x0 = columns.left(strip, entry, centres[i])
            # Put the body on PolyRes and the heads on GatPoly, as the kit's rppd does.
            if isinstance(entry, Plain):
                body = Box(x0, 0, x0 + strip.l, w)
                head = poly[-1]
                if head.x1 != body.x0:
                    raise CompactError(f"strip '{strip.name}': resistor body stretched by another strip's columns")
                items.append(_Item("PolyRes", body))
                items.append(_Item("SalBlock", Box(body.x0, -r("Sal.c"), body.x1, w + r("Sal.c"))))
                poly.append(body)
                continue

            # head with its contacts
            outer = r("Cnt.d")
            head_left = x0 - (r("Rppd.c") if position > 0 else outer)
            head_right = x0 + r("Cnt.a") + (r("Rppd.c") if position < len(run) - 1 else outer)
            if poly and poly[-1].x1 != head_left:
                raise CompactError(f"strip '{strip.name}': resistor body stretched by another strip's columns")
            head = Box(head_left, 0, head_right, w)
            poly.append(head)
            items.append(_Item("GatPoly", head, entry.net))
            for low, high in rows:
                items.append(_Item("Cont", Box(x0, low, x0 + r("Cnt.a"), high)))
            # widen the head metal where the strip asks for it, to carry the current along the head
            width = columns.metal_width(strip, entry)
            mx0 = x0 + r.half(r("Cnt.a")) - r.half(width)
            box = Box(mx0, -frame.below, mx0 + width, metal_high)
            if entry.net in columns.combed:
                items.append(_Item("Metal1", box, entry.net, "comb"))
            else:
                items.append(_Item("Metal1", box, entry.net, "contact", "below"))

        # Draw EXTBlock in the layout, because Magic writes rppd without it and both extractors need it.
        body = bounding_box(poly)
        cover = body.grown(max(r("Rppd.b"), r("Rppd.d")), max(r("Rppd.b"), r("Rppd.d"), r("Sal.c")))
        items.append(_Item("pSD", cover))
        items.append(_Item("EXTBlock", cover))


# Vertical stacking

def _classes(frame: _Frame) -> dict[str, tuple[int, int]]:
    ranges = {}

    def add(name: str, box: Box):
        low, high = ranges.get(name, (box.y0, box.y1))
        ranges[name] = (min(low, box.y0), max(high, box.y1))

    for item in frame.items:
        if item.layer in ("GatPoly", "PolyRes"):
            add("poly", item.box)
        elif item.layer in ("Activ", "pSD", "NWell", "ThickGateOx", "SalBlock", "EXTBlock"):
            add(item.layer, item.box)
        if item.tag in ("nfet", "ptap", "ntap", "ngate", "pgate"):
            add(item.tag, item.box)
    return ranges


def _needs(rules: Rules, lower: _Frame, upper: _Frame) -> int:
    r = rules
    low, high = _classes(lower), _classes(upper)
    merge_wells = lower.strip.well is not None and lower.strip.well == upper.strip.well
    merge_oxide = lower.strip.thick and upper.strip.thick

    def thick(frame: _Frame, suffix: str, plain: str) -> str:
        return suffix if frame.strip.thick else plain

    pairs = [
        ("Activ", "Activ", r("Act.b")),
        ("poly", "poly", r("Gat.b")),
        ("poly", "Activ", r("Gat.d")),
        ("pSD", "pSD", r("pSD.b")),
        ("EXTBlock", "EXTBlock", r("EXTB.b")),
        ("EXTBlock", "pSD", r("EXTB.c")),
        ("SalBlock", "SalBlock", r("Sal.b")),
        ("SalBlock", "Activ", r("Sal.d")),
        ("SalBlock", "poly", r("Sal.d")),
        ("NWell", "EXTBlock", 0),
        ("ThickGateOx", "EXTBlock", 0),
    ]
    if not merge_wells:
        pairs.append(("NWell", "NWell", r("NW.b1")))
    if not merge_oxide:
        pairs += [("ThickGateOx", "ThickGateOx", r("TGO.e")), ("ThickGateOx", "Activ", r("TGO.b")), ("ThickGateOx", "poly", r("TGO.d"))]

    # rules that depend on the oxide of the device they space from
    distance = 0
    for first, second in ((lower, upper), (upper, lower)):
        other = second
        pairs_by_oxide = [
            ("NWell", "nfet", r(thick(other, "NW.d1", "NW.d"))),
            ("NWell", "ptap", r(thick(other, "NW.f1", "NW.f"))),
            ("pSD", "nfet", r("pSD.d")),
            ("pSD", "ntap", r("pSD.d1")),
            ("pSD", "ngate", r(thick(other, "pSD.j1", "pSD.j"))),
        ]
        a_ranges, b_ranges = (low, high) if first is lower else (high, low)
        for a, b, space in pairs + pairs_by_oxide:
            if a in a_ranges and b in b_ranges:
                if first is lower:
                    distance = max(distance, a_ranges[a][1] + space - b_ranges[b][0])
                else:
                    distance = max(distance, b_ranges[b][1] + space - a_ranges[a][0])
    return distance


# Public entry

def compact(block: Block, rules, layers=None) -> PlacedBlock:
    r = Rules(rules)
    if not block.strips:
        raise CompactError(f"block '{block.name}' has no strip")
    # draw pnp arrays in their own module
    if any(strip.kind in BIPOLAR_KINDS for strip in block.strips):
        return compact_array(block, rules, layers)
    for strip in block.strips:
        _check_strip(strip, r)
        if strip.name not in block.rows:
            raise CompactError(f"block '{block.name}': strip '{strip.name}' has no row")
    if layers is not None:
        for name in LAYERS:
            if name not in layers:
                raise CompactError(f"layer {name} is not in the kit's layer map")

    # place columns and draw each strip upright
    columns = _Columns(block, r)
    frames = []
    for index, strip in enumerate(block.strips):
        frame = _Frame(strip)
        if strip.kind in MOS_KINDS:
            _draw_mos(frame, columns, index, r)
        else:
            _draw_rppd(frame, columns, index, r)
        if index % 2:
            frame = _mirrored(frame)
        frames.append(frame)

    # count the nets that meet in each channel
    nets = [set() for _ in range(len(frames) + 1)]
    for index, frame in enumerate(frames):
        for item in frame.items:
            if item.side:
                nets[index + (item.side == "above")].add(item.net)
    hints = {}
    for track in block.tracks:
        if track.layer != "m2":
            raise CompactError(f"block '{block.name}': track hints on {track.layer} are not supported")
        channels = [index for index, found in enumerate(nets) if track.net in found]
        if not channels:
            raise CompactError(f"block '{block.name}': track hint for net {track.net}, which has no terminal")
        for index in channels:
            if any(key[0] == index and value == track.index for key, value in hints.items()):
                raise CompactError(f"block '{block.name}': two nets on track {track.index} of channel {index}")
            hints[(index, track.net)] = track.index
    heights = []
    for index, found in enumerate(nets):
        slots = max([len(found), 1] + [value + 1 for key, value in hints.items() if key[0] == index])
        heights.append(track_height(r, slots))

    # stack strips and channels upwards
    origins = []
    channel_boxes = []
    y = 0
    for index, frame in enumerate(frames):
        low = y
        y += heights[index]
        if index:
            previous = frames[index - 1]
            needed = origins[-1] + _needs(r, previous, frame) - frame.below
            y = max(y, r.up(needed))
        channel_boxes.append((low, y))
        origins.append(y + frame.below)
        y = origins[-1] + frame.strip.w + frame.above
    channel_boxes.append((y, y + heights[-1]))

    # check matched groups on the drawn columns
    middles = [origin + frame.strip.w // 2 for frame, origin in zip(frames, origins)]
    try:
        check_matches(block, columns.entries, columns.runs, columns.centres, middles)
    except MismatchError as error:
        raise CompactError(str(error)) from None

    # gather shapes in block coordinates
    drawing = Drawing(block.name)
    terminals = []
    placed = []
    for index, (frame, origin) in enumerate(zip(frames, origins)):
        for item in frame.items:
            box = item.box.moved(0, origin)
            if item.layer in LAYERS:
                placed.append(_Item(item.layer, box, item.net, item.tag, item.side))
            if item.side:
                terminals.append((item.net, box, index + (item.side == "above")))
    _merge_columns(placed, frames, origins, columns, r)
    bands = _bands(block, frames, origins, r)
    _merge_covers(placed, frames, origins, "NWell", lambda a, b: a.well is not None and a.well == b.well)
    _merge_covers(placed, frames, origins, "ThickGateOx", lambda a, b: a.thick and b.thick)

    # move everything to the block origin
    x_low = min(item.box.x0 for item in placed)
    x_high = max(item.box.x1 for item in placed if item.layer in ("Activ", "GatPoly", "PolyRes", "Metal1"))
    x_core_low = min(item.box.x0 for item in placed if item.layer in ("Activ", "GatPoly", "PolyRes", "Metal1"))
    y_low = min([item.box.y0 for item in placed] + [0])
    dx = r.up(block.x) - x_low
    dy = r.up(block.y) - y_low
    for item in placed:
        drawing.add(item.layer, item.box.moved(dx, dy), item.net)
    channels = [
        Channel(index, Box(x_core_low + dx, low + dy, x_high + dx, high + dy)) for index, (low, high) in enumerate(channel_boxes)
    ]
    result = PlacedBlock(block.name, drawing, tracks=hints, channels=channels)
    result.terminals = [Terminal(net, box.moved(dx, dy), channel) for net, box, channel in terminals]
    result.bands = [Band(band.net, band.side, band.box.moved(dx, dy), tuple(box.moved(dx, dy) for box in band.targets))
                    for band in bands]
    bounds = drawing.bounds()
    for channel in channels:
        bounds = bounds.union(channel.box)
    drawing.width, drawing.height = bounds.width, bounds.height
    return result


def _bands(block: Block, frames: list[_Frame], origins: list[int], rules: Rules) -> list[Band]:
    # split each strip's height among its combed nets, lowest first in comb order
    r = rules
    sides = {comb.net: comb.side for comb in block.combs}
    order = [comb.net for comb in block.combs]
    inset = r.up(-(-r("Mn.b") // 2))
    bands = []
    for frame, origin in zip(frames, origins):
        targets: dict[str, list[Box]] = {}
        for item in frame.items:
            if item.tag == "comb":
                targets.setdefault(item.net, []).append(item.box.moved(0, origin))
        nets = [net for net in order if net in targets]
        if not nets:
            continue

        # keep the bands a wide-metal space from the channel tracks and from each other
        w = frame.strip.w
        rough = w // len(nets)
        space = r("Mn.f") if rough > r("Mn.f_w") else r("Mn.e")
        low = origin + max(0, space - frame.below - inset)
        high = origin + w - max(0, space - frame.above - inset)
        height = (high - low - (len(nets) - 1) * space) // len(nets) // r.grid * r.grid
        least = r("V1.a") + 2 * r("V1.c1")
        if height < least:
            raise CompactError(f"strip '{frame.strip.name}' is too narrow for {len(nets)} combed bands")
        end = r("V1.c1")
        for position, net in enumerate(nets):
            y0 = low + position * (height + space)
            x0 = min(box.x0 for box in targets[net]) - end
            x1 = max(box.x1 for box in targets[net]) + end
            bands.append(Band(net, sides[net], Box(x0, y0, x1, y0 + height), tuple(targets[net])))
    return bands


def _mirrored(frame: _Frame) -> _Frame:
    w = frame.strip.w
    flip = {"below": "above", "above": "below", "": ""}
    items = [
        _Item(item.layer, Box(item.box.x0, w - item.box.y1, item.box.x1, w - item.box.y0), item.net, item.tag, flip[item.side])
        for item in frame.items
    ]
    return _Frame(frame.strip, items, below=frame.above, above=frame.below)


def _merge_columns(placed, frames, origins, columns, rules):
    # join facing gates of one net in one column into a straight poly bar
    for index in range(0, len(frames) - 1, 2):
        lower, upper = frames[index], frames[index + 1]
        if lower.strip.polarity == "r" or upper.strip.polarity == "r" or lower.strip.l != upper.strip.l:
            continue
        for column in range(columns.count):
            a, b = columns.entries[index][column], columns.entries[index + 1][column]
            if not (isinstance(a, Gate) and isinstance(b, Gate) and a.net == b.net):
                continue
            tag = f"gate{column}"
            bars = [item.box.moved(0, origin) for frame, origin in ((lower, origins[index]), (upper, origins[index + 1])) for item in frame.items if item.tag == tag]
            placed.append(_Item("GatPoly", Box(bars[0].x0, bars[0].y1, bars[0].x1, bars[1].y0), a.net))


def _merge_covers(placed, frames, origins, layer, same):
    # fill the gap between covers of neighbouring strips that must merge
    for index in range(len(frames) - 1):
        if not same(frames[index].strip, frames[index + 1].strip):
            continue
        lower = [item.box.moved(0, origins[index]) for item in frames[index].items if item.layer == layer]
        upper = [item.box.moved(0, origins[index + 1]) for item in frames[index + 1].items if item.layer == layer]
        if lower and upper and lower[0].y1 < upper[0].y0:
            x0 = min(lower[0].x0, upper[0].x0)
            x1 = max(lower[0].x1, upper[0].x1)
            placed.append(_Item(layer, Box(x0, lower[0].y1, x1, upper[0].y0), frames[index].strip.well if layer == "NWell" else None))
