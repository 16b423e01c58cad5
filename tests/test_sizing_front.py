# Sizing front end, leakage and report tests

import dataclasses

import numpy as np
import pytest

from bondpitch.bench.run import corner_of
from bondpitch.sizing import fit, front, leakage, model, report
from bondpitch.sizing.fit import Fit
from bondpitch.sizing.front import FrontError, Sizes
from bondpitch.sizing.leakage import LeakageError, Off

VDD = 3.3


def made_fit(name="hv_nmos_l0.45", polarity="n", kp=80e-6, vt=0.55, lam=0.04, cg=1.2e-9) -> Fit:
    return Fit(name, f"sg13_hv_{polarity}mos", polarity, "tt", 25.0, VDD, 5e-6, 0.45e-6, kp, vt, lam, 1.4,
               1e-7, cg, 0.1)


N, P = made_fit(), made_fit("hv_pmos_l0.45", "p", kp=25e-6)


# Widths

@pytest.mark.parametrize("micro, snapped", [(0.994, 1.0), (1.0, 1.0), (1.001, 1.01), (0.3, 0.3)])
def test_snap_rounds_up_onto_the_grid(micro, snapped):
    assert front.snap(micro * 1e-6) == pytest.approx(snapped * 1e-6, abs=1e-15)


def test_snap_refuses_no_width():
    with pytest.raises(FrontError, match="no device"):
        front.snap(0.0)


@pytest.mark.parametrize("micro, count", [(10.0, 1), (10.01, 2), (20.0, 2), (0.5, 1)])
def test_fingers_hold_ten_um_at_most(micro, count):
    assert front.fingers(micro * 1e-6) == count


# Ratio and width

def test_equal_devices_take_equal_widths():
    ratio = front.ratio_for_threshold(VDD, N, dataclasses.replace(P, kp=N.kp, vt=N.vt), VDD / 2)
    print(f"ratio {ratio:.6f}")
    assert ratio == pytest.approx(1.0, rel=1e-6)


def test_ratio_puts_the_threshold_at_the_target():
    ratio = front.ratio_for_threshold(VDD, N, P, VDD / 2)
    vm = model.switching_threshold(VDD, N.mos(1e-6), P.mos(ratio * 1e-6))
    print(f"ratio {ratio:.4f}, V_M {vm:.6f} V")
    # the hand figure: k_p / k_n = ((V_M - V_THN) / (V_DD - V_M - |V_THP|))^2 at V_M = V_DD / 2
    hand = ((VDD / 2 - 0.55) / (VDD / 2 - 0.55)) ** 2 * N.kp / P.kp
    assert vm == pytest.approx(VDD / 2, abs=1e-6) and ratio == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("vt_n, vt_p", [(0.5, 0.7), (0.7, 0.5)])
def test_threshold_moves_away_from_the_higher_threshold(vt_n, vt_p):
    n, p = dataclasses.replace(N, vt=vt_n), dataclasses.replace(P, kp=N.kp, vt=vt_p)
    vm = front.threshold_at(VDD, n, p, 1.0)
    print(f"V_THN {vt_n}, |V_THP| {vt_p}: V_M {vm:.4f} V")
    assert (vm > VDD / 2) == (vt_n > vt_p)


def test_unreachable_threshold_fails():
    with pytest.raises(FrontError, match="no Wp/Wn"):
        front.ratio_for_threshold(VDD, N, P, VDD - 0.1)


def test_width_meets_the_target_delay():
    width = front.width_for_delay(VDD, N, P, 3.0, 20e-15, 50e-12)
    delay = model.t_phl(VDD, N.mos(width), P.mos(3 * width), 20e-15)
    print(f"Wn {width * 1e6:.4f} um, t_pHL {delay * 1e12:.4f} ps")
    assert delay == pytest.approx(50e-12, rel=1e-9)


def test_zero_target_delay_fails():
    with pytest.raises(FrontError, match="no target"):
        front.width_for_delay(VDD, N, P, 3.0, 20e-15, 0.0)


def test_chain_of_exact_efforts():
    count, effort = front.chain_stages(5e-15 * 3.6 ** 3, 5e-15, 3.6)
    assert count == 3 and effort == pytest.approx(3.6)


@pytest.mark.parametrize("total, first", [(5e-15, 5e-15), (4e-15, 5e-15)])
def test_chain_without_gain_fails(total, first):
    with pytest.raises(FrontError, match="cannot be built"):
        front.chain_stages(total, first, 3.6)


# Transfer characteristic

def test_transfer_figures_agree_with_the_model():
    # a second method: the sampled model curve read as ngspice's sweep is read
    n, p = N.mos(1e-6), P.mos(3.2e-6)
    vin, vout = model.vtc_curve(VDD, n, p, points=3301)
    slope = np.gradient(vout, vin)
    measured = front.transfer_figures(vin, vout, slope, VDD)
    margins = model.noise_margins(VDD, n, p)
    print(measured, margins)
    assert measured["vil"] == pytest.approx(margins.v_il, abs=2e-3)
    assert measured["vih"] == pytest.approx(margins.v_ih, abs=2e-3)
    assert measured["nmh"] == pytest.approx(margins.nm_h, abs=2e-3)
    assert measured["gain"] == pytest.approx(model.gain_at_threshold(VDD, n, p), rel=0.05)


def test_transfer_of_unequal_lists_fails():
    with pytest.raises(FrontError, match="three equal lists"):
        front.transfer_figures([0, 1, 2, 3, 4, 5], [3, 3, 3, 0, 0], [0] * 6, VDD)


def test_transfer_with_a_falling_input_fails():
    with pytest.raises(FrontError, match="does not rise"):
        front.transfer_figures([0, 1, 1, 2, 3], [3.3, 3, 2, 0.1, 0], [0] * 5, VDD)


def test_transfer_that_never_inverts_fails():
    with pytest.raises(FrontError, match="never inverts"):
        front.transfer_figures([0, 1, 2, 3, 3.3], [3.3, 3.2, 3.0, 2.0, 1.7], [0] * 5, VDD)


def test_transfer_with_two_steep_runs_fails():
    vin = np.linspace(0, VDD, 9)
    vout = np.array([3.3, 3.2, 2.0, 1.9, 1.8, 1.0, 0.2, 0.1, 0.0])
    slope = np.array([0, -2, -2, -0.5, -0.5, -2, -2, 0, 0])
    with pytest.raises(FrontError, match="going down 2 times"):
        front.transfer_figures(vin, vout, slope, VDD)


@pytest.mark.parametrize("model_value, simulated, error", [(1.1, 1.0, 0.1), (0.9, 1.0, -0.1), (-48.0, -100.0, 0.52)])
def test_relative_error_sign(model_value, simulated, error):
    assert front.relative_error(model_value, simulated) == pytest.approx(error)


def test_relative_error_of_zero_fails():
    with pytest.raises(FrontError, match="no scale"):
        front.relative_error(1.0, 0.0)


# Decks

def test_transient_deck_reads_the_pmos_channel():
    deck = front.transient_deck(N, P, Sizes(1e-6, 3.3e-6, 20e-15), 200e-12)
    print(deck)
    assert "integ @n.xfree.xp.nsg13_hv_pmos[ids]" in deck and "cload out_load 0 2e-14" in deck
    assert "pwl(0 0 5e-10 0 7e-10 {vddio}" in deck
    for name in front.TRANSIENT_EXPECT:
        assert f'echo "{name} = $&value"' in deck


def test_inverter_netlist_sizes():
    text = front.inverter_netlist(N, P, Sizes(1e-6, 12.5e-6, 20e-15))
    print(text)
    assert "xn out in iovss iovss sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1" in text
    assert "xp out in iovdd iovdd sg13_hv_pmos w=12.50u l=0.45u ng=2 m=1" in text


# Leakage

def off_row(name: str, length_um: float, alone: float, stacked: float = 1e-9) -> Off:
    kind, polarity = name.split("_")[0], name.split("_")[1][0]
    return Off(fit.device(kind, polarity, length_um), "ff_125C", 125.0, 1.32, alone, stacked, alone)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_off_picks_the_leakiest_in_either_order(order):
    rows = [off_row("lv_nmos", 0.13, 50e-9), off_row("lv_pmos", 0.13, 62e-9)][::order]
    worst = leakage.worst_off(rows)
    assert worst.device.polarity == "p" and worst.per_um[0] == pytest.approx(12.4e-9)


def test_worst_off_keeps_to_the_cells_length_and_flavour():
    rows = [off_row("lv_nmos", 0.13, 50e-9), off_row("lv_nmos", 0.26, 200e-9), off_row("hv_nmos", 0.45, 900e-9)]
    assert leakage.worst_off(rows).device.length == pytest.approx(0.13e-6)
    assert leakage.worst_off(rows, length=0.26e-6).alone == 200e-9


def test_worst_off_without_rows_fails():
    with pytest.raises(LeakageError, match="no lv device"):
        leakage.worst_off([off_row("hv_nmos", 0.45, 1e-9)])


def test_budget_width_hand_figure():
    # 520 nA at the plan's 13 nA/um is the plan's 40 um
    assert leakage.budget_width(13e-9) == pytest.approx(40e-6)


@pytest.mark.parametrize("per_um, confirms", [(13.01e-9, False), (12.99e-9, True)])
def test_budget_width_just_past_the_plan(per_um, confirms):
    assert (leakage.budget_width(per_um) >= leakage.BUDGET_WIDTH) == confirms


def test_budget_of_no_current_fails():
    with pytest.raises(LeakageError, match="sets no width"):
        leakage.budget_width(0.0)


def test_off_currents_refuse_a_wrong_sign_and_a_wrong_fit():
    each = fit.device("lv", "n", 0.13)
    fitted = dataclasses.replace(made_fit(), device=each.name, vt=0.4, supply=1.2)
    corner = corner_of("ff@125")
    good = {"alone1": [5e-8], "stacked1": [1e-8]}
    row = leakage.off_currents(good, (each,), [fitted], corner)[0]
    print(row)
    assert row.supply == corner.vdd and row.estimate > 0
    with pytest.raises(LeakageError, match="must both be positive"):
        leakage.off_currents({"alone1": [5e-8], "stacked1": [-1e-15]}, (each,), [fitted], corner)
    with pytest.raises(LeakageError, match="stands where lv_nmos_l0.13 belongs"):
        leakage.off_currents(good, (each,), [made_fit()], corner)


def test_off_netlist_places_each_device_alone_and_stacked():
    devices = (fit.device("lv", "n", 0.13), fit.device("hv", "p", 1.0))
    text = leakage.off_netlist(devices)
    print(text)
    assert "xalone1 da1 0 0 0 sg13_lv_nmos w=5u l=0.13u" in text
    assert "xtop1 ds1 0 mid1 0 sg13_lv_nmos" in text and "xfoot1 mid1 0 0 0 sg13_lv_nmos" in text
    assert "xalone2 0 io sa2 io sg13_hv_pmos w=5u l=1u" in text and "valone2 io sa2 0" in text
    assert leakage.off_deck(devices).count("echo") == 4


def test_leakage_devices_take_two_lengths_a_flavour():
    lengths = {}
    for each in leakage.DEVICES:
        lengths.setdefault(each.model, set()).add(round(each.length * 1e6, 3))
    print(lengths)
    assert lengths == {"sg13_lv_nmos": {0.13, 0.26}, "sg13_lv_pmos": {0.13, 0.26},
                       "sg13_hv_nmos": {0.45, 1.0}, "sg13_hv_pmos": {0.45, 1.0}}


# Report

def test_stages_are_sized_from_the_committed_fits():
    sized = report.size_stages(fit.read_table(), VDD)
    for stage, sizes, notes in sized:
        print(stage.name, sizes, notes)
        assert sizes.wn >= 0.3e-6 and sizes.wp > sizes.wn
    receiver = sized[0][1]
    table = fit.read_table()
    n, p = table.find(report.DEVICE_N, "tt"), table.find(report.DEVICE_P, "tt")
    delay = model.t_phl(VDD, n.mos(receiver.wn), p.mos(receiver.wp), receiver.load)
    # snapping up only makes the stage faster than its target
    assert delay <= report.STAGES[0].target
