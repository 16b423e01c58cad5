# Router shape index tests

import pytest

from bondpitch.kit.frame import load_frame
from bondpitch.kit.kit import kit_root
from bondpitch.kit.rules import load_rules
from bondpitch.layout.compact import compact
from bondpitch.layout.frame import draw_frame, frame_anchors
from bondpitch.layout.geometry import Box, Drawing
from bondpitch.layout.index import ShapeIndex
from bondpitch.layout.route import BUCKET, METALS, Router, RoutingError, metal_rules
from bondpitch.stick import parse_text

PADS = ["padp", "padn"]


@pytest.fixture(scope="module")
def kit():
    root = kit_root()
    rules = load_rules(root)
    return rules, load_frame(root, rules)


class CountingRouter(Router):
    def __init__(self, *args, **options):
        super().__init__(*args, **options)
        self.queries = 0

    def spacing(self, layer: str, a: Box, b: Box) -> int:
        self.queries += 1
        return super().spacing(layer, a, b)


def route_fingers(kit, fingers: int) -> CountingRouter:
    rules, frame = kit
    text = (f"cell bp_fingers\nblock fingers at 20 40\nstrip n lv_nmos w=1u l=0.13u\n"
            f"n: | padp {{[c2p] padn [c2p] padp}}*{fingers // 2} |\n")
    block = compact(parse_text(text).blocks[0], rules)

    # Route on a bare cell that has the frame's size and anchors but none of its
    # shapes, so that the block's shapes outnumber the fixed ones.
    core = [("c2p", frame.pitch + frame.pitch // 2)]
    framed = draw_frame(Drawing("bp_fingers"), frame, rules, 2, PADS, core)
    cell = Drawing("bp_fingers", framed.width, framed.height)
    anchors = frame_anchors(frame, cell, PADS, core)
    margins = {layer: frame.margin(layer) for layer in METALS}
    router = CountingRouter(cell, rules, margins)
    router.run([block], anchors)
    assert router.tracks and router.trunks, "nothing was routed"
    return router


# Query count against block size

def test_spacing_queries_grow_linearly(kit):
    counts = {}
    for fingers in (30, 60):
        router = route_fingers(kit, fingers)
        shapes = sum(len(index) for index in router.shapes.values())
        placed = len(router.cell.shapes)
        counts[fingers] = router.queries
        print(f"{fingers} fingers: {router.queries} spacing queries, {shapes} shapes in the router, "
              f"{placed} placed, {router.queries / placed:.2f} queries per placed shape")
    ratio = counts[60] / counts[30]
    print(f"query ratio for twice the fingers: {ratio:.2f}")
    assert ratio <= 2.5


# Far blockers under the wide-metal rule

def wide_case(kit, gap: int) -> tuple[CountingRouter, Box, Box]:
    rules = kit[0]
    router = CountingRouter(Drawing("bp_indextest", 60000, 60000), rules, {"Metal3": 0})

    # end the wide piece one grid step before a bucket edge, so that the probe sits in the next bucket
    edge = 10 * BUCKET - rules.grid_nm
    wide = Box(edge - 12000, 5000, edge, 17000)
    probe = Box(edge + gap, 6000, edge + gap + rules.nm("Mn.a"), 6000 + rules.nm("Mn.f_cr"))

    # fill the cell with small vdd pieces, keeping 1 µm clear of the wide piece and the probe
    clear = Box(wide.x0, wide.y0, edge + rules.nm("Mn.f") + 1000, wide.y1).grown(1000)
    for x in range(0, 60000, 1000):
        for y in range(0, 60000, 1000):
            piece = Box(x, y, x + 200, y + 200)
            if not piece.overlaps(clear):
                router.put("Metal3", piece, "vdd")
    router.put("Metal3", wide, "iovss")
    router.queries = 0
    return router, wide, probe


def test_wide_metal_rule_is_larger_than_the_common_spacing(kit):
    rules = kit[0]
    router, wide, probe = wide_case(kit, 0)
    space = router.spacing("Metal3", wide, probe)
    print(f"wide spacing {space} nm, common spacing {rules.nm('Mn.b')} nm")
    assert space == rules.nm("Mn.f") > rules.nm("Mn.b")
    assert router.reach("Metal3") == rules.nm("Mn.f")


def test_far_blocker_just_inside_the_wide_spacing(kit):
    rules = kit[0]
    gap = rules.nm("Mn.f") - rules.grid_nm
    router, wide, probe = wide_case(kit, gap)
    found = router.blocker("Metal3", probe, "padp")
    print(f"probe {gap} nm from the wide piece: {found}")
    assert found == (wide, "iovss")

    # ask the spacing of the wide piece alone, not of the vdd field
    print(f"{router.queries} spacing queries among {len(router.shapes['Metal3'])} Metal3 shapes")
    assert router.queries == 1


def test_far_blocker_at_the_wide_spacing_is_clear(kit):
    rules = kit[0]
    gap = rules.nm("Mn.f")
    router, wide, probe = wide_case(kit, gap)
    found = router.blocker("Metal3", probe, "padp")
    print(f"probe {gap} nm from the wide piece: {found}")
    assert found is None


def test_wide_piece_of_own_net_is_bridged_from_afar(kit):
    rules = kit[0]
    gap = rules.nm("Mn.f") - rules.grid_nm
    router, wide, probe = wide_case(kit, gap)
    router.put("Metal3", probe, "iovss")
    bridges = [shape.box for shape in router.cell.on("Metal3") if shape.box == wide.union(probe)]
    print(f"bridges to the wide piece: {bridges}")
    assert len(bridges) == 1


# Order of blockers

@pytest.mark.parametrize("swap", [False, True])
def test_first_blocker_put_is_reported(kit, swap):
    router = Router(Drawing("bp_indextest", 20000, 20000), kit[0], {"Metal2": 0})
    left = (Box(5000, 5000, 5200, 8000), "vdd")
    right = (Box(5600, 5000, 5800, 8000), "vss")
    for box, net in ((right, left) if swap else (left, right)):
        router.put("Metal2", box, net)
    found = router.blocker("Metal2", Box(5350, 6000, 5450, 7000), "padp")
    print(f"blocker with the pieces in {'swapped' if swap else 'given'} order: {found}")
    assert found == (right if swap else left)


def test_index_keeps_insertion_order():
    index = ShapeIndex(100)
    entries = [(Box(x, 0, x + 50, 50), f"n{x}") for x in (900, 0, 450, 300)]
    for entry in entries:
        index.append(entry)
    near = index.near(Box(400, 0, 500, 50), 500)
    print(f"near: {[net for _, net in near]}")
    assert near == entries
    assert list(index) == entries


def test_index_reach_is_exclusive():
    index = ShapeIndex(100)
    index.append((Box(1000, 0, 1100, 100), "a"))
    assert index.near(Box(0, 0, 500, 100), 501) == [(Box(1000, 0, 1100, 100), "a")]
    assert index.near(Box(0, 0, 500, 100), 500) == []


# Bad input

def test_unknown_layer_fails(kit):
    router = Router(Drawing("bp_indextest", 20000, 20000), kit[0], {"Metal2": 0})
    with pytest.raises(RoutingError, match="no spacing rule for Metal9"):
        router.blocker("Metal9", Box(0, 0, 100, 100), "padp")
    with pytest.raises(RoutingError, match="no spacing rule for Metal9"):
        router.put("Metal9", Box(0, 0, 100, 100), "padp")


def test_box_with_negative_size_fails():
    with pytest.raises(ValueError, match="negative size"):
        Box(100, 0, 0, 100)


def test_bad_index_step_or_reach_fails():
    with pytest.raises(ValueError, match="step must be positive"):
        ShapeIndex(0)
    with pytest.raises(ValueError, match="reach must not be negative"):
        ShapeIndex(100).near(Box(0, 0, 10, 10), -1)
