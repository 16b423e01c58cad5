# Pad frame reader tests

import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from bondpitch.kit.frame import (LEF, Keepout, bias_track, frame_from_lef, load_frame, rail_bands,
                                 read_lef)
from bondpitch.kit.kit import KitError, kit_root
from bondpitch.kit.rules import load_rules
from bondpitch.layout.geometry import nm

CASES = Path(__file__).parent / "cases"

# ring tracks of the pad frame table, in µm
PLAN_TRACKS = {
    "Metal5": [("iovss", 7.0, 32.5), ("iovss", 34.5, 60.0), ("iovdd", 66.0, 91.5), ("iovdd", 93.5, 119.0),
               ("iovss", 126.0, 134.0), ("vdd", 140.0, 158.0), ("vss", 160.0, 178.0)],
    "TopMetal2": [("iovss", 8.5, 31.0), ("iovss", 36.0, 58.5), ("iovdd", 67.5, 90.0), ("iovdd", 95.0, 117.5),
                  ("iovss", 127.5, 132.5)],
}
PLAN_TRACKS["TopMetal1"] = PLAN_TRACKS["Metal5"]


@pytest.fixture(scope="module")
def root():
    return kit_root()


@pytest.fixture(scope="module")
def rules(root):
    return load_rules(root)


@pytest.fixture(scope="module")
def frame(root, rules):
    print("reading the sg13g2_io LEF and GDS side strips")
    return load_frame(root, rules)


def test_pitch_height_site(frame):
    assert frame.pitch == nm(80)
    assert frame.height == nm(180)
    assert frame.site.name == "sg13g2_ioSite"
    assert frame.site.height == frame.height


def test_track_table_read_back_exactly(frame):
    for layer, expected in PLAN_TRACKS.items():
        assert frame.tracks[layer] == [(net, nm(y0), nm(y1)) for net, y0, y1 in expected], layer


def test_lower_tracks_follow_the_kit(frame):
    # the kit swaps vdd and vss on Metal3 and narrows them on Metal4
    assert ("vss", nm(140), nm(158)) in frame.tracks["Metal3"]
    assert ("vdd", nm(140), nm(155.8)) in frame.tracks["Metal4"]


def test_pad_and_core_pin(frame):
    assert frame.pad.layers == ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    for layer in frame.pad.layers:
        (box,) = frame.pad.on(layer)
        assert (box.x0, box.y0, box.x1, box.y1) == (nm(5), 0, nm(75), nm(3))
    core = frame.core_pin
    assert (core.metal2.x0, core.metal2.y0, core.metal2.x1, core.metal2.y1) == (39830, 157810, 40120, 180000)
    assert (core.stub.x0, core.stub.y0, core.stub.x1, core.stub.y1) == (39725, 179710, 40225, 180000)
    assert core.x == 39975
    assert (core.width, core.height) == (290, 22190)


def test_bias_track(frame, rules):
    assert frame.obstruction == nm(132.5)
    bias = frame.bias_window
    assert bias.track[0] == frame.obstruction + rules.nm("TM2.b")
    assert bias.windows["TopMetal1"] == (nm(134.0) + rules.nm("TM1.b"), nm(140.0) - rules.nm("TM1.b"))
    assert bias.windows["TopMetal1"] == (135640, 138360)
    low, high = bias.windows["TopMetal1"]
    assert low + rules.nm("TV2.c") <= bias.via[0] and bias.via[1] + rules.nm("TV2.c") <= high
    assert bias.track[0] + rules.nm("TV2.d") <= bias.via[0] and bias.via[1] + rules.nm("TV2.d") <= bias.track[1]
    assert bias.track[1] - bias.track[0] >= rules.nm("TM2.a")
    m5_low, m5_high = bias.windows["Metal5"]
    assert nm(134.0) < m5_low < m5_high < nm(140.0)


def test_bias_window_too_narrow(frame, rules):
    tracks = dict(frame.tracks)
    tracks["TopMetal1"] = [entry if entry[0] != "vdd" else ("vdd", nm(137.0), nm(158.0)) for entry in tracks["TopMetal1"]]
    with pytest.raises(KitError, match="TopMetal1 window"):
        bias_track(replace(frame, tracks=tracks), rules)


def test_keepouts_cover_kit_wells(frame, rules):
    assert frame.keepouts
    # NWell of the kit reaches 0.62 µm past the side between y 5.38 and 61.62 µm
    reach = nm(0.62)
    assert frame.depth("NWell", nm(5.38), nm(61.62)) >= reach + rules.nm("NW.b1")
    assert frame.depth("Activ", nm(5.38), nm(61.62)) >= reach + rules.nm("NW.f")
    assert frame.depth("Activ", nm(5.38), nm(61.62)) >= reach + rules.nm("NW.f1")
    # a P+ tie 0.3 µm from the side must fall inside the keep-out
    assert frame.depth("Activ", nm(20), nm(21)) > nm(0.3)
    # pSD reaches 0.18 µm past the side between y 64.82 and 140.35 µm
    assert frame.depth("Activ", nm(70), nm(71)) >= nm(0.18) + rules.nm("pSD.d")


def test_keepouts_hold_for_self_abutment(frame, rules):
    for layer in ("NWell", "Activ", "Metal1", "TopMetal2"):
        spans = [k for k in frame.keepouts if k.layer == layer and k.y0 == 0 and k.y1 == frame.height]
        assert spans, layer
    assert 2 * frame.depth("NWell", 0, frame.height) >= rules.nm("NW.b1")


def test_metal_keepouts_follow_wide_rails(frame, rules):
    assert frame.depth("Metal3", nm(20), nm(21)) >= rules.nm("Mn.f")
    assert frame.depth("TopMetal2", nm(20), nm(21)) >= rules.nm("TM2.bR")
    assert frame.margin("TopMetal1") >= rules.nm("TM1.b")


def test_margin_picks_the_deepest_in_both_orders(frame):
    shallow = Keepout("Metal1", 0, 10, 200)
    deep = Keepout("Metal1", 5, 20, 900)
    assert replace(frame, keepouts=[shallow, deep]).margin("Metal1") == 900
    assert replace(frame, keepouts=[deep, shallow]).margin("Metal1") == 900
    assert replace(frame, keepouts=[deep, shallow]).depth("Metal1", 0, 4) == 200
    with pytest.raises(KitError, match="Metal9"):
        frame.margin("Metal9")


def test_keepout_unpacks(frame):
    layer, y0, y1, depth = frame.keepouts[0]
    assert isinstance(layer, str) and y0 < y1 and depth > 0


def test_rail_bands(frame):
    bands = rail_bands(frame)
    assert bands["iovss"] == [(nm(7.0), nm(32.5)), (nm(34.5), nm(60.0)), (nm(126.0), nm(134.0))]
    assert bands["iovdd"] == [(nm(66.0), nm(91.5)), (nm(93.5), nm(119.0))]
    assert bands["vdd"] == [(nm(140.0), nm(158.0))]


@pytest.mark.parametrize("case, message", [
    ("lef_no_p2c.lef", "pin p2c"),
    ("lef_no_macro.lef", "macro sg13g2_IOPadIn"),
    ("lef_bad_number.lef", "forty"),
])
def test_garbled_lef_fails(case, message):
    with pytest.raises(KitError, match=message):
        frame_from_lef(read_lef(CASES / case))


def test_lef_without_obstruction(rules):
    frame = frame_from_lef(read_lef(CASES / "lef_no_obstruction.lef"))
    assert frame.obstruction is None
    with pytest.raises(KitError, match="TopMetal2 obstruction"):
        bias_track(frame, rules)
    with pytest.raises(KitError, match="no bias track"):
        frame.bias_window


def test_missing_gds_is_named(tmp_path, root, rules):
    (tmp_path / LEF).parent.mkdir(parents=True)
    shutil.copy(root / LEF, tmp_path / LEF)
    (tmp_path / "libs.tech/klayout/tech").mkdir(parents=True)
    shutil.copy(root / "libs.tech/klayout/tech/sg13g2.lyp", tmp_path / "libs.tech/klayout/tech/sg13g2.lyp")
    with pytest.raises(KitError, match="sg13g2_io.gds"):
        load_frame(tmp_path, rules)


def test_missing_lef_is_named(tmp_path, rules):
    with pytest.raises(KitError, match="sg13g2_io.lef"):
        load_frame(tmp_path, rules)


def test_missing_keepout_cell_is_named(root, rules):
    with pytest.raises(KitError, match="sg13g2_NoSuchCell"):
        load_frame(root, rules, cells=("sg13g2_NoSuchCell",))

