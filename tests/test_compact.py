# Compactor tests

import os
from pathlib import Path

import pytest

from bondpitch.kit.rules import Rules, read_table
from bondpitch.layout.compact import CompactError, compact, order_columns
from bondpitch.stick import Contact, Gate, parse_stick, parse_text

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CASES = Path(__file__).parent / "cases"


def rules_with(**changes) -> Rules:
    table = read_table(KIT)
    for key, value in changes.items():
        if value is None:
            del table[key]
        else:
            table[key] = value
    return Rules(table)


def block_of(name: str):
    return parse_stick(CASES / f"{name}.stick").blocks[0]


def gate_pads(placed, net: str) -> list[int]:
    return sorted(terminal.box.x0 for terminal in placed.terminals if terminal.net == net)


# Gate pitch

def test_contacted_pitch_follows_the_rule_table():
    rules = rules_with()
    placed = compact(block_of("hv_pair"), rules)
    pitch = rules.nm("Gat.a3") + 2 * rules.nm("Cnt.f") + rules.nm("Cnt.a")
    pads = gate_pads(placed, "en_h")
    print(f"hv pitch {pads[1] - pads[0]} nm, expected {pitch} nm")
    assert pitch == 830
    assert pads[1] - pads[0] == pitch


def test_pitch_grows_when_cnt_f_is_raised_past_a_grid_step():
    base = gate_pads(compact(block_of("hv_pair"), rules_with()), "en_h")
    raised = gate_pads(compact(block_of("hv_pair"), rules_with(Cnt_f=0.111)), "en_h")
    print(f"pitch {base[1] - base[0]} nm at Cnt.f 0.110, {raised[1] - raised[0]} nm at 0.111")
    # both contact-to-gate gaps round up on their own, so the pitch grows by two steps
    assert raised[1] - raised[0] == base[1] - base[0] + 2 * 5


def test_pitch_shrinks_when_cnt_f_is_lowered_one_grid_step():
    lowered = gate_pads(compact(block_of("hv_pair"), rules_with(Cnt_f=0.105)), "en_h")
    assert lowered[1] - lowered[0] == 820


def test_lv_pitch_is_not_set_by_gat_b():
    rules = rules_with()
    placed = compact(block_of("lv_pair"), rules)
    pads = gate_pads(placed, "x") + gate_pads(placed, "z")
    xs = sorted(set(pads))
    assert xs[1] - xs[0] == 130 + 2 * 110 + 160


# Column order and sharing

def test_written_order_is_kept_when_it_shares():
    entries, joined = order_columns(block_of("hv_pair"))
    assert entries[0] == block_of("hv_pair").rows["n"].entries
    assert all(joined[0])


def test_segment_is_flipped_to_share_diffusion():
    entries, joined = order_columns(block_of("share_flip"))
    print("order:", entries[0])
    assert entries[0] == [Contact("a"), Gate("g"), Contact("b"), Gate("h"), Contact("c")]
    assert all(joined[0])


def test_unshareable_nets_keep_a_break():
    entries, joined = order_columns(block_of("share_none"))
    assert len(entries[0]) == 6
    assert joined[0] == [True, True, False, True, True]
    placed = compact(block_of("share_none"), rules_with())
    strip = [shape.box for shape in placed.drawing.on("Activ")]
    assert len(strip) == 4


def test_shared_diffusion_reduces_the_width():
    shared = compact(block_of("share_flip"), rules_with()).drawing
    apart = compact(block_of("share_none"), rules_with()).drawing
    print(f"width shared {shared.width} nm, apart {apart.width} nm")
    assert shared.width < apart.width
    assert len(shared.on("Activ")) == 3


# Limits

def test_unknown_device_kind_fails():
    block = block_of("lv_pair")
    block.strips[0].kind = "nokit_nmos"
    with pytest.raises(CompactError, match="unknown device kind 'nokit_nmos'"):
        compact(block, rules_with())


def test_finger_width_under_the_minimum_fails():
    compact(block_of("minimum"), rules_with())
    with pytest.raises(CompactError, match="finger width 290 nm is under the minimum 300 nm"):
        compact(block_of("narrow"), rules_with())


def test_short_hv_gate_fails():
    with pytest.raises(CompactError, match="under Gat.a3"):
        compact(block_of("short_gate"), rules_with())


def test_missing_rule_is_named():
    with pytest.raises(CompactError, match="Cnt.f"):
        compact(block_of("lv_pair"), rules_with(Cnt_f=None))


def test_stretched_resistor_fails():
    with pytest.raises(CompactError, match="resistor body stretched"):
        compact(block_of("rppd_stretched"), rules_with())


def test_long_strip_fails_latch_up_distance():
    def strip(gates: int):
        columns = " ".join(f"s{k} [g]" for k in range(gates)) + " d"
        text = f"cell c\nblock b at 0 0\nstrip n lv_nmos w=1u l=0.13u\nn: | {columns} |\n"
        return parse_text(text).blocks[0]

    # 77 fingers lie within 20 um of a tap, 78 reach 20.25 um
    compact(strip(77), rules_with())
    with pytest.raises(CompactError, match="LU.b"):
        compact(strip(78), rules_with())


def test_track_hint_for_a_missing_net_fails():
    with pytest.raises(CompactError, match="net zz, which has no terminal"):
        compact(block_of("track_unknown"), rules_with())


# Channels and terminals

@pytest.mark.parametrize("name", ["hv_pair", "lv_pair", "mixed", "rppd", "rppd_chain", "pnp_array"])
def test_terminals_touch_clear_channels(name):
    placed = compact(block_of(name), rules_with())
    metal = placed.drawing.on("Metal1")
    print(f"{name}: {len(placed.terminals)} terminals, {len(placed.channels)} channels")
    for channel in placed.channels:
        assert not any(shape.box.overlaps(channel.box) for shape in metal)
    for terminal in placed.terminals:
        channel = placed.channels[terminal.channel].box
        assert terminal.box.y1 == channel.y0 or terminal.box.y0 == channel.y1
        assert channel.x0 <= terminal.box.x0 and terminal.box.x1 <= channel.x1
        assert any(shape.box == terminal.box and shape.net == terminal.net for shape in metal)
    assert not any(shape.layer.startswith(("Metal2", "Via")) for shape in placed.drawing.shapes)


def test_taps_are_terminals():
    placed = compact(block_of("hv_pair"), rules_with())
    nets = [terminal.net for terminal in placed.terminals]
    assert nets.count("iovss") == 2
    assert nets.count("mid") == 6


def test_channel_height_counts_nets_and_hints():
    rules = rules_with()
    track = max(rules.nm("Mn.a"), rules.nm("V1.a") + 2 * rules.nm("Mn.c"))
    space = rules.nm("Mn.b")
    plain = compact(block_of("lv_pair"), rules)
    assert plain.channels[0].box.height == 3 * track + 4 * space
    hinted = compact(block_of("track_hint"), rules)
    assert hinted.tracks == {(0, "a"): 5}
    assert hinted.channels[0].box.height == 6 * track + 7 * space


@pytest.mark.parametrize("name", ["n_under_p", "p_under_n"])
def test_well_spacing_holds_in_both_stacking_orders(name):
    rules = rules_with()
    drawing = compact(block_of(name), rules).drawing
    well = drawing.on("NWell")[0].box
    plain = [shape.box for shape in drawing.on("Activ") if not shape.box.overlaps(well)]
    gaps = [max(well.y0 - box.y1, box.y0 - well.y1) for box in plain]
    print(f"{name}: least NWell to outside Activ gap {min(gaps)} nm")
    assert min(gaps) >= rules.nm("NW.d1")


def test_block_is_placed_at_its_origin():
    placed = compact(block_of("mixed"), rules_with())
    bounds = placed.drawing.bounds()
    for channel in placed.channels:
        bounds = bounds.union(channel.box)
    assert (bounds.x0, bounds.y0) == (10000, 20000)
    assert (bounds.width, bounds.height) == (placed.drawing.width, placed.drawing.height)


def test_resistor_head_metal_takes_the_head_width():
    from bondpitch.stick import parse_text
    rules = rules_with()
    for head, least in ((None, rules.nm("M1.a")), (1500, 1500)):
        option = f" head={head / 1000}u" if head else ""
        cell = parse_text(f"cell bp_r\nblock r at 0 0\nstrip r rppd w=5u l=3.3u{option}\nr: | a ~ b |\n")
        placed = compact(cell.blocks[0], rules)
        widths = [s.box.width for s in placed.drawing.shapes if s.layer == "Metal1" and s.net in ("a", "b")]
        print(f"head {head}: Metal1 widths {sorted(set(widths))}")
        assert widths and min(widths) >= least
