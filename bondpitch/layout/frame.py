# Pad frame drawing

from bondpitch.kit.frame import RAIL_LAYERS, Frame, rail_bands  # noqa: F401
from bondpitch.kit.kit import KitError
from bondpitch.kit.rules import Rules
from bondpitch.layout.geometry import Box, Drawing
from bondpitch.layout.placed import Anchor

BIAS_NET = "bias"
PAD_STACK = ("Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2",
             "TopMetal2")
# Pitch of the vias that join two rails of one net, in nm, where it is wider than the rules allow.
# sg13g2_IOPadIn joins its Metal5 and TopMetal1 rails with TopVia1 on a 2 um grid in both directions
# (tests/test_write.py reads it from the kit's GDS). The dense array at TV1.b carried 5.7 times as many cuts, which
# the rails do not need, because they carry the ring current along the cell.
RAIL_VIA_PITCH = {"TopVia1": 2000}


class FrameError(KitError):
    pass


def via_rules(rules: Rules, via: str) -> tuple[int, int, int, int, int | None]:
    # size, space, lower and upper enclosure, and array space with its row limit
    if via in ("Via2", "Via3", "Via4"):
        enclosure = rules.largest("Vn.c", "Vn.c1")
        return rules.nm("Vn.a"), rules.nm("Vn.b"), enclosure, enclosure, (rules.nm("Vn.b1"), int(rules["Vn.b1_nr"]))
    if via == "TopVia1":
        return rules.nm("TV1.a"), rules.nm("TV1.b"), rules.nm("TV1.c"), rules.nm("TV1.d"), None
    if via == "TopVia2":
        return rules.nm("TV2.a"), rules.nm("TV2.b"), rules.nm("TV2.c"), rules.nm("TV2.d"), None
    raise FrameError(f"the frame draws no {via} arrays")


def _fit(length: int, size: int, space: int) -> int:
    return max(0, (length + space) // (size + space))


def via_array(drawing: Drawing, rules: Rules, via: str, area: Box, net: str | None, pitch: int | None = None) -> int:
    size, space, lower, upper, array = via_rules(rules, via)

    # widen the space to a pitch that the caller asks for, never below the rule
    if pitch is not None:
        if pitch < size + space:
            raise FrameError(f"a {via} pitch of {pitch} nm is below its size and space, {size + space} nm")
        space = pitch - size

    # shrink the shared metal by the larger enclosure
    inset = max(lower, upper)
    if area.width < 2 * inset + size or area.height < 2 * inset + size:
        raise FrameError(f"no {via} fits in {area} on net {net}")
    inner = area.grown(-inset)

    # widen the space for large arrays
    columns = _fit(inner.width, size, space)
    rows = _fit(inner.height, size, space)
    if array is not None and rows > array[1] and columns > array[1]:
        space = max(space, array[0])
        columns = _fit(inner.width, size, space)
        rows = _fit(inner.height, size, space)

    # centre the array on the grid
    pitch = size + space
    grid = rules.grid_nm
    x_start = inner.x0 + (inner.width - (columns * pitch - space)) // 2 // grid * grid
    y_start = inner.y0 + (inner.height - (rows * pitch - space)) // 2 // grid * grid
    for row in range(rows):
        for column in range(columns):
            x = x_start + column * pitch
            y = y_start + row * pitch
            drawing.add(via, Box(x, y, x + size, y + size), net)
    return rows * columns


def draw_frame(drawing: Drawing, frame: Frame, rules: Rules, pitches: int, pads: list[str],
               core_pins: list[tuple[str, int]], bias: bool = True) -> Drawing:
    if pitches < 1:
        raise FrameError(f"a cell needs at least one pitch, not {pitches}")
    if len(pads) > pitches:
        raise FrameError(f"{len(pads)} pads do not fit {pitches} pitches")
    width = pitches * frame.pitch
    drawing.width = width
    drawing.height = frame.height

    # draw rails across the whole cell
    for layer in RAIL_LAYERS:
        for net, y0, y1 in frame.tracks[layer]:
            box = Box(0, y0, width, y1)
            drawing.add(layer, box, net)
            drawing.pin(net, layer, box)

    # join rail layers of one net
    for via, lower, upper in (("TopVia1", "Metal5", "TopMetal1"), ("TopVia2", "TopMetal1", "TopMetal2")):
        inset = max(via_rules(rules, via)[2:4])
        side = max(frame.margin(via), inset)
        for net, low0, low1 in frame.tracks[lower]:
            for other, up0, up1 in frame.tracks[upper]:
                if other != net or up1 <= low0 or low1 <= up0:
                    continue
                area = Box(side - inset, max(low0, up0), width - side + inset, min(low1, up1))
                via_array(drawing, rules, via, area, net, RAIL_VIA_PITCH.get(via))

    # draw the bias track
    if bias:
        y0, y1 = frame.bias_window.track
        box = Box(0, y0, width, y1)
        drawing.add("TopMetal2", box, BIAS_NET)
        drawing.pin(BIAS_NET, "TopMetal2", box)

    # draw pad pins in their pitches
    for index, net in enumerate(pads):
        offset = index * frame.pitch
        for layer in frame.pad.layers:
            for box in frame.pad.on(layer):
                placed = box.moved(offset, 0)
                drawing.add(layer, placed, net)
                drawing.pin(net, layer, placed)
        for position in range(1, len(PAD_STACK) - 1, 2):
            lower, via, upper = PAD_STACK[position - 1:position + 2]
            for low in frame.pad.on(lower):
                for up in frame.pad.on(upper):
                    if low.overlaps(up):
                        shared = Box(max(low.x0, up.x0), max(low.y0, up.y0), min(low.x1, up.x1), min(low.y1, up.y1))
                        via_array(drawing, rules, via, shared.moved(offset, 0), net)

    # draw core pins at the top edge
    draw_core_pins(drawing, frame, rules, core_pins)
    return drawing


def draw_core_pins(drawing: Drawing, frame: Frame, rules: Rules, core_pins: list[tuple[str, int]]) -> None:
    placed = []
    for net, x in core_pins:
        metal2, stub = frame.core_pin.placed(x)

        # check grid and side keep-outs
        for layer, box in (("Metal2", metal2), ("Metal3", stub)):
            if not all(rules.on_grid(value) for value in (box.x0, box.x1)):
                raise FrameError(f"core pin {net} at x = {x} nm puts {layer} off the {rules.grid_nm} nm grid")
            depth = frame.depth(layer, box.y0, box.y1)
            if box.x0 < depth or box.x1 > drawing.width - depth:
                raise FrameError(f"core pin {net} at x = {x} nm breaks the {layer} side keep-out of {depth} nm")

        # check spacing to the pins already placed
        for other, other_metal2, other_stub in placed:
            for layer, mine, theirs in (("Metal2", metal2, other_metal2), ("Metal3", stub, other_stub)):
                gap = rules.nm("Mn.b")
                if mine.grown(gap).overlaps(theirs):
                    raise FrameError(f"core pins {other} and {net} are closer than {gap} nm on {layer}")
        placed.append((net, metal2, stub))

        # draw the pin and join its stub
        drawing.add("Metal2", metal2, net)
        drawing.add("Metal3", stub, net)
        drawing.pin(net, "Metal2", metal2)
        drawing.pin(net, "Metal3", stub)
        size = via_rules(rules, "Via2")[0]
        centre_x = (stub.x0 + stub.x1) // 2
        centre_y = (stub.y0 + stub.y1) // 2
        x0 = centre_x - size // 2
        y0 = centre_y - size // 2
        via = Box(x0, y0, x0 + size, y0 + size)
        shared = Box(max(metal2.x0, stub.x0), max(metal2.y0, stub.y0), min(metal2.x1, stub.x1), min(metal2.y1, stub.y1))
        enclosure = rules.nm("Vn.c")
        if min(via.x0 - shared.x0, via.y0 - shared.y0, shared.x1 - via.x1, shared.y1 - via.y1) < enclosure:
            raise FrameError(f"the Via2 of core pin {net} is not enclosed by its Metal2 and Metal3")
        drawing.add("Via2", via, net)



def frame_anchors(frame: Frame, cell: Drawing, pads: list[str], core_pins: list[tuple[str, int]],
                  bias: bool = True) -> list[Anchor]:
    anchors = []

    # pads at the bottom edge
    for index, net in enumerate(pads):
        for box in frame.pad.on("Metal3"):
            anchors.append(Anchor(net, "Metal3", box.moved(index * frame.pitch, 0), "pad"))

    # core pins at the top edge
    for net, x in core_pins:
        metal2, stub = frame.core_pin.placed(x)
        anchors += [Anchor(net, "Metal2", metal2, "core"), Anchor(net, "Metal3", stub, "core")]

    # supply bands and the bias stack row
    for net, y0, y1 in frame.tracks["Metal5"]:
        anchors.append(Anchor(net, "Metal5", Box(0, y0, cell.width, y1), "rail"))
    if bias:
        bottom, top = frame.bias_window.via
        anchors.append(Anchor("bias", "TopMetal2", Box(0, bottom, cell.width, top), "bias"))
    return anchors
