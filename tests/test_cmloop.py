# Common-mode loop opening

from pathlib import Path

import pytest

from bondpitch.bench.cmloop import MARGIN_DEG, LoopError, fixture, least_margin, margins, open_loop

CASES = Path(__file__).parent / "cases"


def cell_text() -> str:
    return (CASES / "cmloop_cell.spice").read_text()


def test_open_loop_moves_only_the_sense_gate():
    print("opening the stand-in driver")
    text = open_loop(cell_text())
    assert ".subckt bp_lvds_tx_open iovdd iovss vdd vss padp padn c2p en bias cm cm_loop\n" in text
    assert "xpair_sense dump cm_loop amp_tail iovdd" in text
    assert "xr_sense_p_0 sense_p cm iovss" in text
    assert "xpair_ref trim reference amp_tail iovdd" in text
    assert ".subckt bp_lvds_tx " not in text


def test_open_loop_refuses_a_missing_or_doubled_cell():
    with pytest.raises(LoopError, match="0 subcircuits bp_lvds_tx"):
        open_loop(cell_text().replace("bp_lvds_tx", "bp_nokit"))
    doubled = cell_text() + cell_text().split("\n\n", 1)[1]
    with pytest.raises(LoopError, match="2 subcircuits bp_lvds_tx"):
        open_loop(doubled)


def test_open_loop_refuses_a_missing_amplifier_or_a_gate_elsewhere():
    with pytest.raises(LoopError, match="0 instances xpair_sense"):
        open_loop(cell_text().replace("xpair_sense", "xpair_other"))
    with pytest.raises(LoopError, match="gate on reference, not on cm"):
        open_loop(cell_text().replace("xpair_sense dump cm ", "xpair_sense dump reference "))


def test_open_loop_refuses_a_cell_that_already_has_the_ports():
    text = cell_text().replace("c2p en bias\n", "c2p en bias cm\n")
    with pytest.raises(LoopError, match="already has a port"):
        open_loop(text)


def test_fixture_keeps_one_copy_of_shared_subcircuits(tmp_path):
    print("joining the stand-in netlists")
    text = fixture(CASES / "cmloop_cell.spice", CASES / "cmloop_bias.spice")
    assert text.count(".subckt bp_ls_up ") == 1
    assert text.count(".subckt bp_bias ") == 1
    assert text.count(".subckt bp_lvds_tx ") == 1


def test_fixture_refuses_a_netlist_without_the_driver(tmp_path):
    with pytest.raises(LoopError, match="holds no subcircuit bp_lvds_tx"):
        fixture(CASES / "cmloop_bias.spice", CASES / "cmloop_bias.spice")
    with pytest.raises(OSError):
        fixture(tmp_path / "missing.spice", CASES / "cmloop_bias.spice")


def test_margins_take_exactly_one_value_each():
    assert margins({"ugf_mhz": [8.8], "pm_deg": [75.3]}) == (8.8, 75.3)
    with pytest.raises(LoopError, match="0 values of pm_deg"):
        margins({"ugf_mhz": [8.8]})
    with pytest.raises(LoopError, match="2 values of ugf_mhz"):
        margins({"ugf_mhz": [8.8, 9.0], "pm_deg": [75.3]})


def test_least_margin_at_and_just_past_the_limit():
    assert least_margin([MARGIN_DEG, 80.0]) == MARGIN_DEG
    with pytest.raises(LoopError, match="44.9 deg, under 45 deg"):
        least_margin([80.0, MARGIN_DEG - 0.1])
    with pytest.raises(LoopError, match="no run"):
        least_margin([])


def test_least_margin_in_both_orders():
    assert least_margin([75.3, 61.2]) == 61.2
    assert least_margin([61.2, 75.3]) == 61.2
