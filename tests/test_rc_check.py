# Wiring-share report

import pytest

from bondpitch.bench.rc_check import WIRING_LIMIT_OHM, RcCheckError, c_config, judge, netlist

CONFIG = ('[[cell]]\nname = "bp_term"\nparasitics = "rc"\nports = "a b"\n\n'
          '[[cell]]\nname = "other"\nparasitics = "rc"\n')


def test_takes_wire_resistance_out_of_the_named_cell_only():
    text = c_config(CONFIG, "bp_term")
    print(text)
    assert text.count('parasitics = "c"') == 1
    assert text.index('parasitics = "c"') < text.index('name = "other"')
    assert text.count('parasitics = "rc"') == 1


@pytest.mark.parametrize("config, cell, words", [
    (CONFIG, "nothere", "no \\[\\[cell\\]\\] named nothere"),
    (CONFIG.replace('parasitics = "rc"\nports', 'ports'), "bp_term", "does not sign off bp_term with"),
])
def test_bad_configuration_fails(config, cell, words):
    with pytest.raises(RcCheckError, match=words):
        c_config(config, cell)


@pytest.mark.parametrize("extra, passes", [(0.0, True), (0.01, False)])
def test_share_just_past_the_bound_fails(extra, passes):
    c_ohm = {"tt": 96.0, "ss": 108.0}
    rc_ohm = {"tt": 96.0 + WIRING_LIMIT_OHM + extra, "ss": 120.0}
    print(f"share at tt {rc_ohm['tt'] - c_ohm['tt']:.2f} Ω against {WIRING_LIMIT_OHM} Ω")
    if passes:
        assert judge(c_ohm, rc_ohm)["tt"] == pytest.approx(WIRING_LIMIT_OHM)
        return
    with pytest.raises(RcCheckError, match="wiring share at tt is 6.01 Ω"):
        judge(c_ohm, rc_ohm)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_swapped_netlists_fail_at_either_corner(corner):
    c_ohm = {"tt": 99.0, "ss": 112.0}
    rc_ohm = {"tt": 99.0, "ss": 112.0}
    rc_ohm[corner] -= 3.0
    with pytest.raises(RcCheckError, match=f"reads 3.00 Ω less than the capacitance-only one at {corner}"):
        judge(c_ohm, rc_ohm)


@pytest.mark.parametrize("c_ohm, words", [
    ({"tt": 96.0}, "capacitance-only netlist has no figure at ss"),
    ({"tt": 96.0, "ss": 0.5}, "0.5 Ω between the pads of the capacitance-only netlist at ss"),
])
def test_missing_or_garbled_figure_fails(c_ohm, words):
    with pytest.raises(RcCheckError, match=words):
        judge(c_ohm, {"tt": 98.0, "ss": 110.0})


def test_missing_empty_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(RcCheckError, match="is missing; run make extract first"):
        netlist(tmp_path / "bp_term.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(RcCheckError, match="is missing"):
        netlist(empty)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* not a netlist\nR1 a b 1\n")
    with pytest.raises(RcCheckError, match="holds no subcircuit"):
        netlist(garbled)
