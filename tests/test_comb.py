# Comb tests

from dataclasses import replace
from pathlib import Path

import pytest

from bondpitch.kit.frame import load_frame
from bondpitch.kit.kit import kit_root
from bondpitch.kit.rules import load_rules
from bondpitch.layout.compact import CompactError, compact
from bondpitch.layout.frame import draw_frame, frame_anchors
from bondpitch.layout.geometry import Box, Drawing
from bondpitch.layout.placed import Anchor, Band, Channel, PlacedBlock, Terminal
from bondpitch.layout.route import ChannelFull, Router, UnroutedNet, route
from bondpitch.stick import Comb, StickError, parse_stick, parse_text
from test_route import check_connected

CASES = Path(__file__).parent / "cases"
PADS = ["padp", "padn"]
CORE = [("g", 40000)]
WIDE = {"padp": 4000, "padn": 4000, "side_p": 5000, "side_n": 5000}
LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


@pytest.fixture(scope="module")
def kit():
    root = kit_root()
    rules = load_rules(root)
    return rules, load_frame(root, rules)


def case(kit, wide=WIDE):
    rules, frame = kit
    cell = draw_frame(Drawing("bp_combtest"), frame, rules, 2, PADS, CORE, False)
    blocks = [compact(block, rules) for block in parse_stick(CASES / "comb.stick").blocks]
    anchors = frame_anchors(frame, cell, PADS, CORE, False)
    margins = {layer: frame.margin(layer) for layer in LAYERS}
    return cell, blocks, anchors, margins, dict(wide)


def extent(block: PlacedBlock) -> Box:
    bounds = block.drawing.bounds()
    for piece in [channel.box for channel in block.channels] + [band.box for band in block.bands]:
        bounds = bounds.union(piece)
    return bounds


# Stick lines

def test_comb_lines_are_read_in_order():
    block = parse_stick(CASES / "comb.stick").blocks[1]
    print(f"combs of {block.name}: {block.combs}")
    assert [(comb.net, comb.side) for comb in block.combs] == [("side_p", "left"), ("side_n", "right")]


@pytest.mark.parametrize("lines, words", [
    ("comb a up", "comb side 'up' is not left or right"),
    ("comb a", "expected 'comb NET left\\|right'"),
    ("comb a left\ncomb a right", "combed twice"),
    ("comb z left", "combed net 'z' has no contact"),
    ("comb 1a left", "not an identifier"),
])
def test_bad_comb_line_fails(lines, words):
    with pytest.raises(StickError, match=words):
        parse_text(f"cell c\nblock b at 0 0\nstrip n hv_nmos w=1u l=0.45u\nn: | a [g] b |\n{lines}\n")


def test_use_renames_combed_nets():
    block = parse_stick(CASES / "use" / "comb_top.stick").blocks[0]
    assert block.combs == [Comb("padp", "left", 5), Comb("side_p", "right", 6)]


# Bands

def test_combed_contacts_leave_the_channels(kit):
    rules, _ = kit
    placed = compact(parse_stick(CASES / "comb.stick").blocks[1], rules)
    nets = sorted({terminal.net for terminal in placed.terminals})
    print(f"terminals left in the channels: {nets}")
    assert nets == ["g", "iovss"]

    # one band for each combed net, the first comb line lowest
    low, high = placed.bands
    assert (low.net, low.side, high.net, high.side) == ("side_p", "left", "side_n", "right")
    assert high.box.y0 - low.box.y1 >= rules.nm("Mn.e")
    assert (len(low.targets), len(high.targets)) == (2, 2)
    least = rules.nm("V1.a") + 2 * rules.nm("V1.c")
    assert min(target.width for band in placed.bands for target in band.targets) >= least
    for band in placed.bands:
        for target in band.targets:
            assert band.box.x0 < target.x0 and target.x1 < band.box.x1


@pytest.mark.parametrize("short", [False, True])
def test_band_height_limit(kit, short):
    rules, _ = kit
    least = rules.nm("V1.a") + 2 * rules.nm("V1.c1")
    width = 2 * least + rules.nm("Mn.e") - (rules.grid_nm if short else 0)
    text = (f"cell c\nblock b at 0 0\nstrip n hv_nmos w={width / 1000}u l=0.45u\nn: | a [g] b |\n"
            "comb a left\ncomb b right\n")
    block = parse_text(text).blocks[0]
    print(f"two bands on a {width} nm strip")
    if short:
        with pytest.raises(CompactError, match="too narrow for 2 combed bands"):
            compact(block, rules)
        return
    placed = compact(block, rules)
    assert [band.box.height for band in placed.bands] == [least, least]


# Spines

def test_comb_joins_pad_to_pad(kit):
    cell, blocks, anchors, margins, wide = case(kit)
    route(cell, blocks, anchors, kit[0], margins, wide)
    for block in blocks:
        cell.shapes += block.drawing.shapes
    check_connected(cell, ["padp", "side_p", "side_n", "padn"])

    # every spine is as wide as its entry, and the pad spines reach the pads
    spines = {shape.net: shape.box for shape in cell.shapes if shape.layer == "Metal3" and shape.net in wide}
    print(f"spines {spines}")
    assert {net: box.width for net, box in spines.items()} == wide
    assert spines["padp"].y0 == spines["padn"].y0 == 0
    assert all(len([s for s in cell.shapes if s.layer == "Via2" and s.net == net]) >= 4 for net in wide)


@pytest.mark.parametrize("extra", [0, 5])
def test_spine_gap_limit(kit, extra):
    cell, blocks, anchors, margins, wide = case(kit)
    clear = kit[0].nm("Mn.f")
    wide["side_p"] = extent(blocks[1]).x0 - extent(blocks[0]).x1 - 2 * clear + extra
    print(f"side_p spine {wide['side_p']} nm wide")
    if extra:
        with pytest.raises(UnroutedNet, match="spine does not fit"):
            route(cell, blocks, anchors, kit[0], margins, wide)
        return
    route(cell, blocks, anchors, kit[0], margins, wide)


@pytest.mark.parametrize("order", [1, -1])
def test_spine_lies_beside_the_outermost_block_in_both_orders(kit, order):
    rules, _ = kit
    router = Router(Drawing("c", 100000, 100000), rules, {layer: 0 for layer in LAYERS}, {"net": 2000})
    found = []
    for x in (20000, 30000)[::order]:
        drawing = Drawing("b")
        drawing.add("Metal1", Box(x, 10000, x + 5000, 12000), "net")
        band = Band("net", "left", Box(x, 10000, x + 5000, 12000), (Box(x + 1000, 10000, x + 1210, 12000),))
        found.append((PlacedBlock(f"b{x}", drawing, bands=[band]), band))
    router.lay_comb("net", found, [])
    spine = next(box for box, _ in router.shapes["Metal3"])
    print(f"spine {spine}")
    assert spine.x1 == 20000 - rules.nm("Mn.f")


def test_comb_without_a_width_fails(kit):
    cell, blocks, anchors, margins, wide = case(kit)
    del wide["side_n"]
    with pytest.raises(UnroutedNet, match="net side_n .* no width in the \\[wide\\] table"):
        route(cell, blocks, anchors, kit[0], margins, wide)


def test_spine_beside_its_pad_fails(kit):
    cell, blocks, anchors, margins, wide = case(kit)
    anchors = [replace(anchor, box=anchor.box.moved(30000, 0)) if anchor.net == "padn" else anchor
               for anchor in anchors]
    with pytest.raises(UnroutedNet, match="net padn .* does not lie over its pad"):
        route(cell, blocks, anchors, kit[0], margins, wide)


def test_combed_net_with_a_core_pin_fails(kit):
    cell, blocks, anchors, margins, wide = case(kit)
    anchors.append(Anchor("side_p", "Metal2", Box(60000, 179000, 60500, 180000), "core"))
    with pytest.raises(UnroutedNet, match="a comb reaches only pads, not core"):
        route(cell, blocks, anchors, kit[0], margins, wide)


def test_combed_net_with_a_channel_terminal_fails(kit):
    cell, blocks, anchors, margins, wide = case(kit)
    channel = Channel(0, Box(120000, 100000, 130000, 102000))
    stray = PlacedBlock("stray", Drawing("stray"), channels=[channel])
    for x in (121000, 128000):
        terminal = Terminal("side_n", Box(x, 99000, x + 300, 100000), 0)
        stray.terminals.append(terminal)
        stray.drawing.add("Metal1", terminal.box, "side_n")
    with pytest.raises(UnroutedNet, match="net side_n .* has a channel track in stray channel 0"):
        route(cell, blocks + [stray], anchors, kit[0], margins, wide)


@pytest.mark.parametrize("filled", [False, True])
def test_notch_between_bands_needs_a_fill(kit, filled):
    router = Router(Drawing("c", 100000, 100000), kit[0], {layer: 0 for layer in LAYERS})
    lower, upper = Box(0, 0, 20000, 2000), Box(10000, 2100, 30000, 4000)
    fills = [Box(10000, 0, 20000, 4000)] if filled else []
    if filled:
        router.check_notches("net", [lower, upper], fills)
        return
    with pytest.raises(ChannelFull, match="Metal2 notch at \\(10.0, 2.0\\)"):
        router.check_notches("net", [lower, upper], fills)


# Via spacing inside a comb

@pytest.mark.parametrize("combed, words", [(True, "comb a left"), (False, "comb b right")])
def test_combed_contacts_side_by_side_keep_a_via_space(kit, combed, words):
    rules, _ = kit
    text = f"cell c\nblock b at 0 0\nstrip n hv_nmos w=2u l=0.45u\nn: | a a [g] b |\n{words}\n"
    placed = compact(parse_text(text).blocks[0], rules)
    metal = sorted(shape.box for shape in placed.drawing.shapes if shape.layer == "Metal1" and shape.net == "a"
                   and shape.box.y0 >= 0)[:2]
    pitch = metal[1].x0 + metal[1].width // 2 - metal[0].x0 - metal[0].width // 2
    print(f"contacts of a {pitch} nm apart, combed {combed}")
    if combed:
        assert pitch == rules.nm("V1.a") + rules.nm("V1.b")
    else:
        assert pitch < rules.nm("V1.a") + rules.nm("V1.b")


@pytest.mark.parametrize("space, passes", [(220, True), (215, False)])
def test_comb_cuts_just_inside_their_spacing_fail(kit, space, passes):
    router = Router(Drawing("c", 100000, 100000), kit[0], {layer: 0 for layer in LAYERS})
    cuts = [("Via1", Box(1000, 1000, 1190, 1190)), ("Via1", Box(1190 + space, 1000, 1380 + space, 1190))]
    if passes:
        router.check_cuts("net", cuts)
        return
    with pytest.raises(UnroutedNet, match="its comb Via1 at \\(1.405, 1.0\\) µm lies 0.215 µm from another"):
        router.check_cuts("net", cuts)
