# Router tests

from dataclasses import replace

import klayout.db as db
import pytest

from bondpitch.kit.frame import load_frame
from bondpitch.kit.kit import kit_root
from bondpitch.kit.layers import load_layers
from bondpitch.kit.rules import MissingRule, Rules, load_rules
from bondpitch.layout.frame import draw_frame
from bondpitch.layout.geometry import Box, Drawing
from bondpitch.layout.placed import Anchor, Channel, PlacedBlock, Terminal
from bondpitch.layout.route import REACH, ChannelFull, Router, RoutingError, UnroutedNet, metal_rules, route

LAYERS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
          "TopMetal1", "TopVia2", "TopMetal2"]
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}
PADS = ["padp", "padn"]
CORE_PINS = [("c2p", 100000)]

# terminals as (block, channel, net, x in nm, above the channel)
TERMINALS = [
    ("left", 0, "padp", 22000, False), ("left", 0, "mid", 25000, False), ("left", 0, "mid", 35000, True),
    ("left", 0, "iovss", 45000, True),
    ("left", 1, "padp", 30000, True), ("left", 1, "iovss", 50000, False), ("left", 1, "c2p", 40000, True),
    ("left", 1, "bias", 60000, False),
    ("right", 0, "padn", 95000, False), ("right", 0, "padn", 110000, True), ("right", 0, "iovdd", 120000, False),
    ("right", 1, "c2p", 100000, False), ("right", 1, "bias", 130000, True),
]
BLOCK_X = {"left": (20000, 70000), "right": (90000, 140000)}
CHANNEL_Y = [44000, 100000]


@pytest.fixture(scope="module")
def kit():
    root = kit_root()
    rules = load_rules(root)
    return rules, load_frame(root, rules), load_layers(root)


def channel_height(rules: Rules, nets: int) -> int:
    width = max(rules.nm("Mn.a"), rules.nm("V1.a") + 2 * rules.largest("V1.c", "Mn.c"),
                rules.nm("Vn.a") + 2 * rules.largest("Vn.c", "Mn.c"))
    space = rules.nm("Mn.b")
    inset = rules.snap_up(-(-space // 2))
    return 2 * inset + nets * width + (nets - 1) * space


def build(kit, terminals=TERMINALS, heights=(2000, 2000), hints=None, extra=()):
    rules, frame, _ = kit
    cell = draw_frame(Drawing("bp_routetest"), frame, rules, 2, PADS, CORE_PINS)
    for layer, box, net in extra:
        cell.add(layer, box, net)

    # place blocks with their terminals drawn on Metal1
    blocks = []
    for name, (x0, x1) in BLOCK_X.items():
        channels = [Channel(index, Box(x0, y, x1, y + height))
                    for index, (y, height) in enumerate(zip(CHANNEL_Y, heights))]
        block = PlacedBlock(name, Drawing(name), channels=channels, tracks=dict((hints or {}).get(name, {})))
        for owner, index, net, x, above in terminals:
            if owner != name:
                continue
            box = channels[index].box
            y0, y1 = (box.y1, box.y1 + 1000) if above else (box.y0 - 1000, box.y0)
            terminal = Terminal(net, Box(x - 150, y0, x + 150, y1), index)
            block.terminals.append(terminal)
            block.drawing.add("Metal1", terminal.box, net)
        blocks.append(block)

    # take the anchors from the frame
    anchors = []
    for index, net in enumerate(PADS):
        for box in frame.pad.on("Metal3"):
            anchors.append(Anchor(net, "Metal3", box.moved(index * frame.pitch, 0), "pad"))
    for net, x in CORE_PINS:
        metal2, stub = frame.core_pin.placed(x)
        anchors += [Anchor(net, "Metal2", metal2, "core"), Anchor(net, "Metal3", stub, "core")]
    for net, y0, y1 in frame.tracks["Metal5"]:
        anchors.append(Anchor(net, "Metal5", Box(0, y0, cell.width, y1), "rail"))
    bottom, top = frame.bias_window.via
    anchors.append(Anchor("bias", "TopMetal2", Box(0, bottom, cell.width, top), "bias"))
    margins = {layer: frame.margin(layer) for layer in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]}
    return cell, blocks, anchors, margins


def routed(kit, **options) -> Drawing:
    cell, blocks, anchors, margins = build(kit, **options)
    route(cell, blocks, anchors, kit[0], margins)
    for block in blocks:
        cell.shapes += block.drawing.shapes
    return cell


def touching(a: Box, b: Box) -> bool:
    ox = min(a.x1, b.x1) - max(a.x0, b.x0)
    oy = min(a.y1, b.y1) - max(a.y0, b.y0)
    return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)


def components(cell: Drawing) -> tuple[list, list[set[int]]]:
    shapes = [shape for shape in cell.shapes if shape.layer in LAYERS]
    parent = list(range(len(shapes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    # join touching metal and vias with the metal they sit between
    by_layer = {}
    for index, shape in enumerate(shapes):
        by_layer.setdefault(shape.layer, []).append(index)
    for layer, members in by_layer.items():
        if layer in CUTS:
            pairs = [(i, j) for i in members for metal in CUTS[layer] for j in by_layer.get(metal, [])
                     if shapes[i].box.overlaps(shapes[j].box)]
        else:
            pairs = [(i, j) for n, i in enumerate(members) for j in members[n + 1:]
                     if touching(shapes[i].box, shapes[j].box)]
        for i, j in pairs:
            parent[find(i)] = find(j)

    groups = {}
    for index in range(len(shapes)):
        groups.setdefault(find(index), set()).add(index)
    return shapes, list(groups.values())


def check_connected(cell: Drawing, nets) -> None:
    shapes, groups = components(cell)
    print(f"checking {len(shapes)} shapes in {len(groups)} connected pieces")
    for group in groups:
        names = {shapes[i].net for i in group} - {None}
        assert len(names) <= 1, f"nets {sorted(names)} touch"
    for net in nets:
        pieces = [group for group in groups if any(shapes[i].net == net for i in group)]
        assert len(pieces) == 1, f"net {net} is in {len(pieces)} pieces"


def test_synthetic_cell_is_connected(kit):
    cell = routed(kit)
    check_connected(cell, {net for _, _, net, _, _ in TERMINALS} | {"iovdd"})


def test_rules_held_on_routing_metal(kit):
    rules = kit[0]
    cell = routed(kit)
    for layer, name in (("Metal1", "M1"), ("Metal2", "Mn"), ("Metal3", "Mn"), ("Metal4", "Mn")):
        region = db.Region()
        for shape in cell.on(layer):
            box = shape.box
            region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        region.merge()
        print(f"checking {layer}: {region.count()} polygons")
        assert region.width_check(rules.nm(f"{name}.a")).is_empty(), f"{layer} narrower than {name}.a"
        assert region.space_check(rules.nm(f"{name}.b")).is_empty(), f"{layer} closer than {name}.b"
        for step in "ef":
            limit = rules.nm(f"{name}.{step}_w")
            wide = region.sized(-(limit // 2)).sized(limit // 2)
            close = region.separation_check(wide, rules.nm(f"{name}.{step}"), False, db.Metrics.Euclidian, None,
                                            rules.nm(f"{name}.{step}_cr") + 1, None)
            assert close.is_empty(), f"{layer} breaks {name}.{step}"


def test_channel_that_just_fits(kit):
    rules = kit[0]
    height = channel_height(rules, 3)
    print(f"three nets in a channel of {height} nm")
    cell = routed(kit, heights=(height, 2000))
    check_connected(cell, {"padp", "mid", "iovss"})


def test_channel_one_grid_step_short(kit):
    rules = kit[0]
    height = channel_height(rules, 3) - rules.grid_nm
    print(f"three nets in a channel of {height} nm")
    with pytest.raises(ChannelFull, match="left channel 0 holds 2 Metal2 tracks but needs 3"):
        routed(kit, heights=(height, 2000))


@pytest.mark.parametrize("order", [("padp", "mid"), ("mid", "padp")])
def test_hints_in_both_orders(kit, order):
    hints = {"left": {(0, order[0]): 0, (0, order[1]): 1}}
    cell = routed(kit, hints=hints)
    check_connected(cell, {"padp", "mid"})
    low, high = CHANNEL_Y[0], CHANNEL_Y[0] + 2000
    track = {net: min(shape.box.y0 for shape in cell.on("Metal2")
                      if shape.net == net and low <= shape.box.y0 < high and shape.box.x0 < BLOCK_X["left"][1])
             for net in order}
    print(f"tracks {track}")
    assert track[order[0]] < track[order[1]]


def test_hint_past_the_last_track(kit):
    rules = kit[0]
    capacity = 4
    assert channel_height(rules, capacity) <= 2000 < channel_height(rules, capacity + 1)
    routed(kit, hints={"left": {(0, "mid"): capacity - 1}})
    with pytest.raises(ChannelFull, match=f"cannot give track {capacity} to mid"):
        routed(kit, hints={"left": {(0, "mid"): capacity}})


def test_lone_terminal_fails(kit):
    terminals = TERMINALS + [("right", 1, "stray", 120000, False)]
    with pytest.raises(UnroutedNet, match="net stray cannot be routed: its only terminal, in right channel 1"):
        routed(kit, terminals=terminals)


def test_blocked_core_pin_fails(kit):
    fence = Box(95000, 150000, 105000, 152000)
    with pytest.raises(UnroutedNet, match="net c2p cannot be routed: no free Metal3 column .*blocked by vdd"):
        routed(kit, extra=[("Metal3", fence, "vdd")])


def test_missing_margin_fails(kit):
    cell, blocks, anchors, margins = build(kit)
    del margins["Metal3"]
    with pytest.raises(RoutingError, match="no side margin is given for Metal3"):
        route(cell, blocks, anchors, kit[0], margins)


def test_missing_rule_fails(kit):
    cell, blocks, anchors, margins = build(kit)
    table = dict(kit[0].table)
    del table["Vn_c1"]
    with pytest.raises(MissingRule, match="Vn_c1"):
        route(cell, blocks, anchors, Rules(table), margins)


def test_unknown_anchor_kind_fails(kit):
    cell, blocks, anchors, margins = build(kit)
    anchors[0] = replace(anchors[0], kind="ring")
    with pytest.raises(RoutingError, match="unknown kind 'ring'"):
        route(cell, blocks, anchors, kit[0], margins)


def test_routed_cell_passes_kit_drc(clean_tile):
    counts = clean_tile.of("routed_frame")
    print(f"bp_routetest: DRC markers {counts or 'none'}")
    assert not counts, f"DRC markers: {counts}"


def test_terminal_in_a_missing_channel_fails(kit):
    cell, blocks, anchors, margins = build(kit)
    blocks[0].terminals.append(Terminal("mid", Box(30000, 40000, 30300, 41000), 7))
    with pytest.raises(RoutingError, match="names channel 7, which the block does not have"):
        route(cell, blocks, anchors, kit[0], margins)


def test_cell_without_size_fails(kit):
    cell, blocks, anchors, margins = build(kit)
    cell.width = 0
    with pytest.raises(RoutingError, match="has no width or height"):
        route(cell, blocks, anchors, kit[0], margins)


@pytest.mark.parametrize("swap", [False, True])
def test_wide_line_spacing_in_both_orders(kit, swap):
    rules = kit[0]
    metal = metal_rules(rules, "Metal3")
    limit, run = rules.nm("Mn.e_w"), rules.nm("Mn.e_cr")
    narrow = Box(0, 0, metal.width, run)
    for width, length, expected in ((limit, run, rules.nm("Mn.b")), (limit + rules.grid_nm, run, rules.nm("Mn.e")),
                                    (limit + rules.grid_nm, run - rules.grid_nm, rules.nm("Mn.b"))):
        wide = Box(1000, 0, 1000 + width, length)
        pair = (wide, narrow) if swap else (narrow, wide)
        print(f"width {width} nm, run {length} nm: {metal.spacing(*pair)} nm")
        assert metal.spacing(*pair) == expected


# Bridges between close pieces of one net

def bridge_router(kit) -> Router:
    return Router(Drawing("bp_bridgetest", 20000, 20000), kit[0], {"Metal1": 0})


@pytest.mark.parametrize("swap", [False, True])
def test_close_metal1_of_one_net_is_bridged(kit, swap):
    rules = kit[0]
    metal = metal_rules(rules, "Metal1")
    first = Box(5000, 5000, 6000, 5300)
    probe = Box(6000, 5000, 7000, 5300)
    space = metal.spacing(first, probe)
    for gap_nm, bridged in ((space - rules.grid_nm, True), (space, False)):
        second = probe.moved(gap_nm, 0)
        router = bridge_router(kit)
        for box in ((second, first) if swap else (first, second)):
            router.put("Metal1", box, "padp")
        shapes = [shape.box for shape in router.cell.on("Metal1")]
        print(f"gap {gap_nm} nm against {space} nm: {len(shapes)} Metal1 shapes")
        assert (first.union(second) in shapes) == bridged
        assert len(shapes) == (3 if bridged else 2)


def test_bridge_onto_foreign_net_fails(kit):
    router = bridge_router(kit)
    router.put("Metal1", Box(6600, 5000, 7100, 5500), "padn")

    # two diagonal pieces whose bridge covers the padn piece in the corner
    router.put("Metal1", Box(5000, 5000, 6000, 6000), "padp")
    with pytest.raises(ChannelFull, match="the Metal1 of padp near .* can't join its own metal .*padn at"):
        router.put("Metal1", Box(6100, 6100, 7100, 7100), "padp")


# Listed miss: the router measures the parallel run of each of its own boxes alone, while the kit's DRC measures
# the merged line. bp_term's first layout of the slow-fall repair, with the lost_q inverter beside the output
# inverter, failed M3.e at (131.405, 145.265), where a 0.2 um riser of ok ran 1.02 um beside a 0.61 um line in two
# pieces of 0.72 um and 0.905 um. The resolve block was moved instead of mending the router.
@pytest.mark.xfail(strict=True, reason="parallel run taken per box, not over merged metal of one net (M3.e)")
def test_wide_line_spacing_over_merged_pieces(kit):
    rules = kit[0]
    metal = metal_rules(rules, "Metal3")
    limit, run = rules.nm("Mn.e_w"), rules.nm("Mn.e_cr")
    router = Router(Drawing("bp_mergetest", 20000, 20000), rules, {"Metal3": 0})

    # one narrow line of ok in two pieces, each shorter than the run, together longer
    half = run // 2 + 2 * rules.grid_nm
    router.put("Metal3", Box(5000, 5000, 5000 + metal.width, 5000 + half), "ok")
    router.put("Metal3", Box(5000, 5000 + half, 5000 + metal.width, 5000 + 2 * half), "ok")

    # a wide line of another net beside both pieces, at the narrow space
    space = rules.nm("Mn.b")
    wide = Box(5000 + metal.width + space, 5000, 5000 + metal.width + space + limit + rules.grid_nm, 5000 + 2 * half)
    found = router.blocker("Metal3", wide, "lost")
    print(f"wide line at {space} nm beside {2 * half} nm of ok in two pieces: blocker {found}")
    assert found is not None


# Risers beside their channel

RISER_TERMINALS = [("left", 0, "padp", 22000, False), ("left", 0, "padp", 30000, True)]


def fenced(kit, fence_x1: int) -> Drawing:
    # block Metal3 over channel 0 from the left edge, so that the track's riser must land to the right
    fence = Box(0, CHANNEL_Y[0] - 1000, fence_x1, CHANNEL_Y[0] + 3000)
    cell, blocks, anchors, margins = build(kit, terminals=RISER_TERMINALS, extra=[("Metal3", fence, "vdd")])
    anchors = [anchor for anchor in anchors if anchor.net == "padp"]
    route(cell, blocks, anchors, kit[0], margins)
    for block in blocks:
        cell.shapes += block.drawing.shapes
    return cell


def track_riser(cell: Drawing) -> Box:
    low, high = CHANNEL_Y[0], CHANNEL_Y[0] + 2000
    columns = [shape.box for shape in cell.on("Metal3")
               if shape.net == "padp" and shape.box.y0 < high and shape.box.y1 > low]
    assert len(columns) == 1, f"expected one riser on the channel 0 track, found {columns}"
    return columns[0]


def test_riser_lands_beside_its_channel(kit):
    right = BLOCK_X["left"][1]
    cell = fenced(kit, right + 2000)
    column = track_riser(cell)
    print(f"riser at x {column.x0} to {column.x1} nm, channel ends at {right} nm")
    assert column.x0 >= right

    # run the Metal2 track on under the riser's Via2
    low, high = CHANNEL_Y[0], CHANNEL_Y[0] + 2000
    landing = [shape.box for shape in cell.on("Via2") if shape.net == "padp" and low <= shape.box.y0 < high]
    assert landing and all(column.x0 <= via.x0 and via.x1 <= column.x1 for via in landing)
    tracks = [shape.box for shape in cell.on("Metal2") if shape.net == "padp" and low <= shape.box.y0 < high]
    print(f"padp Metal2 in channel 0: {tracks}")
    assert any(track.x0 <= 22000 and track.x1 >= max(via.x1 for via in landing) for track in tracks)
    check_connected(cell, {"padp"})


def test_riser_reach_just_past_the_limit(kit):
    rules = kit[0]
    right = BLOCK_X["left"][1]
    baseline = right + 2000
    landed = track_riser(fenced(kit, baseline)).x0

    # move the fence so that the riser lands exactly REACH past the channel, then one grid step further
    width = Router(Drawing("probe", 1, 1), rules, {}).riser_width(2)
    limit = right - width + REACH
    shift = limit - landed
    column = track_riser(fenced(kit, baseline + shift))
    print(f"riser at x {column.x0} nm with the limit at {limit} nm")
    assert column.x0 == limit
    with pytest.raises(UnroutedNet, match="no free Metal3 column for its riser from its track in left channel 0"):
        fenced(kit, baseline + shift + rules.grid_nm)


def test_via_pitch_widens_past_the_array_limit(kit):
    from bondpitch.layout.route import cut_rules
    rules = kit[0]
    cut = cut_rules(rules, "Via3")
    small, large = rules.nm("Vn.a") + rules.nm("Vn.b"), rules.nm("Vn.a") + rules.nm("Vn.b1")
    limit = int(rules["Vn.b1_nr"])
    assert cut.pitch(limit, limit) == small
    assert cut.pitch(limit + 1, limit + 1) == large
    assert cut.pitch(limit + 1, 1) == small
    assert cut.pitch(1, limit + 1) == small
    assert cut.extent(limit + 1, 2) == (limit + 1) * cut.size + limit * (small - cut.size)
    assert cut.extent(limit + 1) == (limit + 1) * cut.size + limit * (large - cut.size)


def test_wide_net_gets_wide_risers_trunks_and_via_rows(kit):
    print("routing padp as a 4 µm wide net")
    rules = kit[0]
    cell, blocks, anchors, margins = build(kit)
    route(cell, blocks, anchors, rules, margins, wide={"padp": 4000})

    # risers and trunk of padp are at least 4 µm across, others stay narrow
    risers = [s.box for s in cell.shapes if s.layer == "Metal3" and s.net == "padp" and s.box.height > s.box.width]
    trunks = [s.box for s in cell.shapes if s.layer == "Metal4" and s.net == "padp" and s.box.y0 > 0]
    assert risers and min(box.width for box in risers) >= 4000
    assert trunks and min(box.height for box in trunks) >= 4000
    narrow = [s.box for s in cell.shapes if s.layer == "Metal3" and s.net == "c2p" and s.box.height > s.box.width]
    assert narrow and max(box.width for box in narrow) < 4000

    # every padp terminal lands on more than one Via1 only where its terminal is wide enough
    via1 = [s.box for s in cell.shapes if s.layer == "Via1" and s.net == "padp"]
    assert len(via1) >= 2
    via3 = [s.box for s in cell.shapes if s.layer == "Via3" and s.net == "padp"]
    assert len(via3) > 9
