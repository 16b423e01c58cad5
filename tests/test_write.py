# Frame drawing and GDS writer tests

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from bondpitch.kit.frame import GDS, RAIL_LAYERS, load_frame
from bondpitch.kit.kit import kit_root
from bondpitch.kit.layers import MissingLayer, load_layers
from bondpitch.kit.rules import load_rules
from bondpitch.layout.frame import BIAS_NET, RAIL_VIA_PITCH, FrameError, draw_frame, rail_bands, via_array
from bondpitch.layout.geometry import Box, Drawing, Instance
from bondpitch.layout.write import WriteError, write_gds, write_gds_gdstk

CORE_PINS = [("p2c", 39975), ("en", 119975)]


@pytest.fixture(scope="module")
def kit():
    root = kit_root()
    rules = load_rules(root)
    print("reading the kit frame")
    return root, rules, load_layers(root), load_frame(root, rules)


@pytest.fixture(scope="module")
def drawing(kit):
    _, rules, _, frame = kit
    return draw_frame(Drawing("bp_frametest"), frame, rules, 2, ["padp", "padn"], CORE_PINS)


def read_back(path: Path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(path.stem if layout.has_cell(path.stem) else "bp_frametest")
    shapes = defaultdict(list)
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                labels.append((text.string, info.layer, info.datatype, text.x, text.y))
            else:
                box = shape.bbox()
                assert shape.polygon.is_box(), f"non-rectangular shape on {info}"
                shapes[(info.layer, info.datatype)].append((box.left, box.bottom, box.right, box.top))
    return layout, top, {key: sorted(value) for key, value in shapes.items()}, sorted(labels)


def expected(drawing: Drawing, layers):
    shapes = defaultdict(list)
    labels = []
    for shape in drawing.shapes:
        box = shape.box
        shapes[layers[shape.layer]].append((box.x0, box.y0, box.x1, box.y1))
    for pin in drawing.pins:
        box = pin.box
        shapes[layers.pin(pin.layer)].append((box.x0, box.y0, box.x1, box.y1))
        layer, datatype = layers.text(pin.layer)
        labels.append((pin.net, layer, datatype, (box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2))
    return {key: sorted(value) for key, value in shapes.items()}, sorted(labels)


# frame drawing

def test_rails_span_the_cell(kit, drawing):
    _, _, _, frame = kit
    assert drawing.width == 2 * frame.pitch and drawing.height == frame.height
    for layer in RAIL_LAYERS:
        rails = [shape for shape in drawing.on(layer) if shape.box.x0 == 0 and shape.box.x1 == drawing.width]
        bands = [(shape.net, shape.box.y0, shape.box.y1) for shape in rails if shape.net != BIAS_NET]
        assert bands == frame.tracks[layer], layer
    assert {shape.layer for shape in drawing.shapes} <= {"Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", *RAIL_LAYERS,
                                                          "TopVia1", "TopVia2"}


def test_every_band_is_joined(kit, drawing):
    _, _, _, frame = kit
    for via, lower, upper in (("TopVia1", "Metal5", "TopMetal1"), ("TopVia2", "TopMetal1", "TopMetal2")):
        for net, y0, y1 in frame.tracks[upper if via == "TopVia2" else lower]:
            vias = [shape for shape in drawing.on(via) if shape.net == net and y0 <= shape.box.y0 and shape.box.y1 <= y1]
            assert vias, f"{via} missing in the {net} band at {y0}"
    for shape in drawing.on("TopVia1") + drawing.on("TopVia2"):
        assert frame.margin(shape.layer) <= shape.box.x0 and shape.box.x1 <= drawing.width - frame.margin(shape.layer)


def kit_rail_via_pitch(root: Path, via: str, net: str, frame) -> tuple[set[int], set[int]]:
    # read the steps between neighbouring cuts of one rail band of the kit's pad cell
    layout = db.Layout()
    layout.read(str(root / GDS))
    cell = layout.cell("sg13g2_IOPadIn")
    layer = layout.find_layer(*{"TopVia1": (125, 0)}[via])
    if cell is None or layer is None:
        raise AssertionError(f"no sg13g2_IOPadIn or no {via} in {root / GDS}")
    (low, high) = [(y0, y1) for name, y0, y1 in frame.tracks["TopMetal1"] if name == net][0]
    rows = defaultdict(set)
    found = cell.begin_shapes_rec(layer)
    while not found.at_end():
        box = found.shape().bbox().transformed(found.trans())
        if low <= box.bottom and box.top <= high:
            rows[box.bottom].add(box.left)
        found.next()
    if not rows:
        raise AssertionError(f"sg13g2_IOPadIn has no {via} in its {net} band at {low} to {high} nm")
    ys = sorted(rows)
    x_steps = {b - a for xs in rows.values() for a, b in zip(sorted(xs), sorted(xs)[1:])}
    return x_steps, {b - a for a, b in zip(ys, ys[1:])}


def test_rails_are_joined_at_the_kit_pitch(kit, drawing):
    root, _, _, frame = kit
    for net in ("iovdd", "iovss"):
        x_steps, y_steps = kit_rail_via_pitch(root, "TopVia1", net, frame)
        print(f"sg13g2_IOPadIn {net} TopVia1 steps: x {sorted(x_steps)} nm, y {sorted(y_steps)} nm")
        assert x_steps == y_steps == {RAIL_VIA_PITCH["TopVia1"]}

    # our rail joins step at the same pitch
    for net, y0, y1 in frame.tracks["TopMetal1"]:
        cuts = [shape.box for shape in drawing.on("TopVia1") if shape.net == net and y0 <= shape.box.y0
                and shape.box.y1 <= y1]
        xs, ys = sorted({box.x0 for box in cuts}), sorted({box.y0 for box in cuts})
        assert {b - a for a, b in zip(xs, xs[1:])} == {2000}, net
        assert {b - a for a, b in zip(ys, ys[1:])} <= {2000}, net


def test_rail_via_pitch_at_and_below_the_rule(kit):
    _, rules, _, _ = kit
    smallest = rules.nm("TV1.a") + rules.nm("TV1.b")
    area = Box(0, 0, 20000, 20000)
    dense = via_array(Drawing("bp_dense"), rules, "TopVia1", area, "iovdd", smallest)
    assert dense == via_array(Drawing("bp_default"), rules, "TopVia1", area, "iovdd")
    with pytest.raises(FrameError, match=f"TopVia1 pitch of {smallest - rules.grid_nm} nm is below"):
        via_array(Drawing("bp_close"), rules, "TopVia1", area, "iovdd", smallest - rules.grid_nm)


def test_vias_are_rule_sized(kit, drawing):
    _, rules, _, _ = kit
    for layer, size in (("TopVia1", "TV1.a"), ("TopVia2", "TV2.a"), ("Via2", "Vn.a"), ("Via3", "Vn.a")):
        sizes = {(shape.box.width, shape.box.height) for shape in drawing.on(layer)}
        assert sizes == {(rules.nm(size), rules.nm(size))}, layer


def test_bias_track_and_window(kit, drawing):
    _, _, _, frame = kit
    (track,) = [shape for shape in drawing.on("TopMetal2") if shape.net == BIAS_NET]
    assert (track.box.x0, track.box.x1) == (0, drawing.width)
    assert (track.box.y0, track.box.y1) == frame.bias_window.track
    assert any(pin.net == BIAS_NET and pin.layer == "TopMetal2" for pin in drawing.pins)


def test_pads_in_their_pitches(kit, drawing):
    _, _, _, frame = kit
    for index, net in enumerate(["padp", "padn"]):
        pins = [pin for pin in drawing.pins if pin.net == net]
        assert sorted(pin.layer for pin in pins) == sorted(frame.pad.layers)
        for pin in pins:
            assert pin.box == frame.pad.on(pin.layer)[0].moved(index * frame.pitch, 0)
        for via in ("Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
            assert any(shape.net == net for shape in drawing.on(via)), f"{net} has no {via}"


def test_core_pins_at_top_edge(kit, drawing):
    _, _, _, frame = kit
    for net, x in CORE_PINS:
        metal2 = [pin.box for pin in drawing.pins if pin.net == net and pin.layer == "Metal2"]
        stub = [pin.box for pin in drawing.pins if pin.net == net and pin.layer == "Metal3"]
        assert metal2 == [frame.core_pin.metal2.moved(x - frame.core_pin.x, 0)]
        assert stub == [frame.core_pin.stub.moved(x - frame.core_pin.x, 0)]
        assert metal2[0].y1 == frame.height
        assert [shape for shape in drawing.on("Via2") if shape.net == net]


def test_core_pin_errors(kit):
    _, rules, _, frame = kit
    with pytest.raises(FrameError, match="off the"):
        draw_frame(Drawing("bad"), frame, rules, 1, ["pad"], [("p2c", 39977)])
    with pytest.raises(FrameError, match="keep-out"):
        draw_frame(Drawing("bad"), frame, rules, 1, ["pad"], [("p2c", 100)])
    with pytest.raises(FrameError, match="en and p2c"):
        draw_frame(Drawing("bad"), frame, rules, 1, ["pad"], [("en", 39975), ("p2c", 40300)])
    with pytest.raises(FrameError, match="p2c and en"):
        draw_frame(Drawing("bad"), frame, rules, 1, ["pad"], [("p2c", 40300), ("en", 39975)])
    with pytest.raises(FrameError, match="pads do not fit"):
        draw_frame(Drawing("bad"), frame, rules, 1, ["padp", "padn"], [])


def test_rail_bands_for_router(kit):
    _, _, _, frame = kit
    bands = rail_bands(frame)
    assert len(bands["iovss"]) == 3 and len(bands["iovdd"]) == 2


# writers

@pytest.mark.parametrize("writer", [write_gds, write_gds_gdstk])
def test_writer_round_trip(kit, drawing, tmp_path, writer):
    _, _, layers, _ = kit
    path = writer(drawing, layers, tmp_path / "bp_frametest.gds")
    print(f"{writer.__name__} wrote {path.stat().st_size} bytes")
    layout, _, shapes, labels = read_back(path)
    assert layout.dbu == pytest.approx(0.001)
    assert (shapes, labels) == expected(drawing, layers)


def test_writers_agree(kit, drawing, tmp_path):
    _, _, layers, _ = kit
    first = read_back(write_gds(drawing, layers, tmp_path / "a" / "bp_frametest.gds"))
    second = read_back(write_gds_gdstk(drawing, layers, tmp_path / "b" / "bp_frametest.gds"))
    assert first[2:] == second[2:]


def test_fallback_without_klayout(kit, drawing, tmp_path, monkeypatch):
    _, _, layers, _ = kit
    monkeypatch.setitem(sys.modules, "klayout.db", None)
    path = write_gds(drawing, layers, tmp_path / "bp_frametest.gds")
    monkeypatch.undo()
    assert read_back(path)[2:] == expected(drawing, layers)


@pytest.mark.parametrize("writer", [write_gds, write_gds_gdstk])
def test_kit_cell_by_reference(kit, tmp_path, writer):
    root, _, layers, _ = kit
    drawing = Drawing("bp_array", instances=[Instance("sg13g2_Filler200", 80000, 0, mirror_x=False)])
    drawing.add("Metal1", Box(0, 0, 1000, 1000), "x")
    path = writer(drawing, layers, tmp_path / "bp_array.gds", library=root / GDS)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("bp_array")
    children = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    assert children == ["sg13g2_Filler200"]
    (instance,) = list(top.each_inst())
    assert (instance.trans.disp.x, instance.trans.disp.y) == (80000, 0)
    assert not layout.cell("sg13g2_Filler200").is_empty()


@pytest.mark.parametrize("writer", [write_gds, write_gds_gdstk])
def test_reference_errors(kit, tmp_path, writer):
    root, _, layers, _ = kit
    drawing = Drawing("bp_array", instances=[Instance("sg13g2_NoSuchCell", 0, 0)])
    with pytest.raises(WriteError, match="sg13g2_NoSuchCell"):
        writer(drawing, layers, tmp_path / "a.gds", library=root / GDS)
    drawing = Drawing("bp_array", instances=[Instance("sg13g2_Filler200", 0, 0)])
    with pytest.raises(WriteError, match="names no GDS library"):
        writer(drawing, layers, tmp_path / "b.gds")


@pytest.mark.parametrize("writer", [write_gds, write_gds_gdstk])
def test_pin_without_pin_purpose(kit, tmp_path, writer):
    _, _, layers, _ = kit
    drawing = Drawing("bp_bad")
    drawing.pin("x", "Cont", Box(0, 0, 160, 160))
    with pytest.raises(MissingLayer, match="Cont.pin"):
        writer(drawing, layers, tmp_path / "c.gds")


# kit DRC on a frame-only cell

def test_frame_cell_passes_kit_drc(clean_tile):
    counts = clean_tile.of("frame")
    print(f"bp_frametest: {sum(counts.values())} DRC errors {counts}")
    assert counts == {}
