# Inverter model tests

import math
import re

import numpy as np
import pytest
from scipy import constants
from scipy.integrate import quad
from scipy.optimize import brentq

from bondpitch.sizing import (
    Mos,
    SizingError,
    drain_current_n,
    drain_current_p,
    gain_at_threshold,
    leakage_ratio,
    noise_margins,
    short_circuit_charge,
    subthreshold_current,
    switching_threshold,
    t_phl,
    t_plh,
    vtc,
    vtc_curve,
)

# The article's worked example
VDD = 1.8
DEVICE = Mos(k=400e-6, vt=0.4, lam=0.1)
LOAD = 50e-15
TRANSITION = 100e-12
SLOPE_FACTOR = 1.3

# The article's 371 uses phi_t = 26 mV, which is kT/q at 301.7 K. At 300 K the same formula
# gives 384, so the example is run at the article's thermal voltage.
ARTICLE_TEMPERATURE = 0.026 * constants.e / constants.k

STRONG_N = Mos(k=1600e-6, vt=0.4, lam=0.1)
STRONG_P = Mos(k=1600e-6, vt=0.4, lam=0.1)
LOW_VT = Mos(k=400e-6, vt=0.3, lam=0.1)
PAIRS = {
    "article": (DEVICE, DEVICE),
    "strong n": (STRONG_N, DEVICE),
    "strong p": (DEVICE, STRONG_P),
    "low n vt": (LOW_VT, DEVICE),
    "low p vt": (DEVICE, LOW_VT),
}
HAIR = 1e-9


# Worked example

def test_article_switching_threshold():
    vm = switching_threshold(VDD, DEVICE, DEVICE)
    print(f"V_M {vm:.4f} V, article 0.9000 V")
    assert f"{vm:.4f}" == "0.9000"


def test_article_gain():
    gain = gain_at_threshold(VDD, DEVICE, DEVICE)
    print(f"gain at V_M {gain:.1f}, article -43.6")
    assert f"{gain:.1f}" == "-43.6"


def test_article_fall_delay():
    delay = t_phl(VDD, DEVICE, DEVICE, LOAD)
    print(f"t_pHL at 50 fF {delay * 1e12:.2f} ps, article 117.74 ps")
    assert f"{delay * 1e12:.2f}" == "117.74"


def test_article_short_circuit_charge():
    charge = short_circuit_charge(VDD, DEVICE, DEVICE, TRANSITION)
    print(f"short-circuit charge at 100 ps {charge * 1e15:.2f} fC, article 0.93 fC")
    assert f"{charge * 1e15:.2f}" == "0.93"


def test_article_leakage_ratio():
    ratio = leakage_ratio(0.4, 0.2, SLOPE_FACTOR, ARTICLE_TEMPERATURE)
    print(
        f"leakage rise 0.4 V to 0.2 V {ratio:.0f} at {ARTICLE_TEMPERATURE:.1f} K, article 371 "
        f"({leakage_ratio(0.4, 0.2, SLOPE_FACTOR, 300.0):.0f} at 300 K)"
    )
    assert f"{ratio:.0f}" == "371"


def test_article_noise_margins():
    margins = noise_margins(VDD, DEVICE, DEVICE)
    figures = (margins.v_oh, margins.v_ol, margins.v_il, margins.v_ih, margins.nm_l, margins.nm_h)
    print("V_OH {:.4f}, V_OL {:.4f}, V_IL {:.4f}, V_IH {:.4f}, NM_L {:.4f}, NM_H {:.4f} V".format(*figures))
    assert [f"{value:.4f}" for value in figures] == ["1.8000", "0.0000", "0.7549", "1.0451", "0.7549", "0.7549"]


# Unequal devices in both orders

def test_stronger_device_moves_threshold():
    balanced = switching_threshold(VDD, DEVICE, DEVICE)
    strong_n = switching_threshold(VDD, STRONG_N, DEVICE)
    strong_p = switching_threshold(VDD, DEVICE, STRONG_P)
    print(f"V_M {strong_n:.4f} V with 4x k_n, {balanced:.4f} V balanced, {strong_p:.4f} V with 4x k_p")
    assert strong_n < balanced < strong_p
    assert strong_n == pytest.approx(VDD - strong_p, abs=1e-12)


def test_lower_threshold_moves_threshold():
    balanced = switching_threshold(VDD, DEVICE, DEVICE)
    low_n = switching_threshold(VDD, LOW_VT, DEVICE)
    low_p = switching_threshold(VDD, DEVICE, LOW_VT)
    print(f"V_M {low_n:.4f} V with V_THN 0.3 V, {balanced:.4f} V balanced, {low_p:.4f} V with |V_THP| 0.3 V")
    assert low_n < balanced < low_p


@pytest.mark.parametrize("case", PAIRS)
def test_input_levels_bracket_threshold(case):
    n, p = PAIRS[case]
    margins = noise_margins(VDD, n, p)
    vm = switching_threshold(VDD, n, p)
    print(f"{case}: V_IL {margins.v_il:.4f} V, V_M {vm:.4f} V, V_IH {margins.v_ih:.4f} V")
    assert margins.v_il < vm < margins.v_ih


@pytest.mark.parametrize("stronger", [STRONG_N, LOW_VT])
def test_noise_margins_mirror_when_devices_swap(stronger):
    forward = noise_margins(VDD, stronger, DEVICE)
    swapped = noise_margins(VDD, DEVICE, stronger)
    print(f"NM_L {forward.nm_l:.4f} / NM_H {forward.nm_h:.4f} V, swapped NM_L {swapped.nm_l:.4f} / NM_H {swapped.nm_h:.4f} V")
    assert forward.nm_l < forward.nm_h
    assert forward.nm_l == pytest.approx(swapped.nm_h, abs=1e-6)
    assert forward.nm_h == pytest.approx(swapped.nm_l, abs=1e-6)


@pytest.mark.parametrize("stronger", [STRONG_N, LOW_VT])
def test_delays_swap_with_devices(stronger):
    fall, rise = t_phl(VDD, stronger, DEVICE, LOAD), t_plh(VDD, stronger, DEVICE, LOAD)
    swapped_fall, swapped_rise = t_phl(VDD, DEVICE, stronger, LOAD), t_plh(VDD, DEVICE, stronger, LOAD)
    print(f"t_pHL {fall * 1e12:.2f} ps, t_pLH {rise * 1e12:.2f} ps; swapped {swapped_fall * 1e12:.2f} ps, {swapped_rise * 1e12:.2f} ps")
    assert fall < rise
    assert swapped_fall > swapped_rise
    assert fall == swapped_rise
    assert rise == swapped_fall


def test_short_circuit_charge_same_when_devices_swap():
    forward = short_circuit_charge(VDD, STRONG_N, LOW_VT, TRANSITION)
    swapped = short_circuit_charge(VDD, LOW_VT, STRONG_N, TRANSITION)
    print(f"short-circuit charge {forward * 1e15:.4f} fC, swapped {swapped * 1e15:.4f} fC")
    assert forward == pytest.approx(swapped, rel=1e-12)


# Second methods

# The closed-form V_M and the gain formula leave out channel-length modulation in V_M. With
# unequal devices the lambda = 0.1 VTC then crosses V_out = V_in a few millivolts away, and at
# the closed-form V_M it sits off the diagonal. These cases are listed misses.
def listed_miss(case, reason):
    return pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=reason))


CROSSING_CASES = [
    "article",
    listed_miss("strong n", "closed-form V_M 0.73333 V, lambda 0.1 VTC crosses at 0.73667 V, 3.34 mV apart"),
    listed_miss("strong p", "closed-form V_M 1.06667 V, lambda 0.1 VTC crosses at 1.06333 V, 3.34 mV apart"),
    listed_miss("low n vt", "closed-form V_M 0.85000 V, lambda 0.1 VTC crosses at 0.85123 V, 1.23 mV apart"),
    listed_miss("low p vt", "closed-form V_M 0.95000 V, lambda 0.1 VTC crosses at 0.94877 V, 1.23 mV apart"),
]

DERIVATIVE_CASES = [
    "article",
    listed_miss("strong n", "gain -48.800, VTC derivative at the closed-form V_M -49.050 (0.51 %), V_out there 0.167 V above V_in"),
    listed_miss("strong p", "gain -48.800, VTC derivative at the closed-form V_M -49.050 (0.51 %), V_out there 0.167 V below V_in"),
    "low n vt",
    "low p vt",
]


def crossing(n, p):
    return brentq(lambda vin: vtc(VDD, n, p, vin) - vin, n.vt, VDD - p.vt, xtol=1e-12)


def derivative(n, p, vin, step=1e-5):
    return (vtc(VDD, n, p, vin + step) - vtc(VDD, n, p, vin - step)) / (2 * step)


@pytest.mark.parametrize("case", CROSSING_CASES)
def test_threshold_against_vtc_crossing(case):
    n, p = PAIRS[case]
    closed, solved = switching_threshold(VDD, n, p), crossing(n, p)
    print(f"{case}: V_M closed form {closed:.5f} V, VTC crossing {solved:.5f} V")
    assert abs(closed - solved) < 1e-3


@pytest.mark.parametrize("case", PAIRS)
def test_threshold_against_ideal_vtc_crossing(case):
    n, p = (Mos(device.k, device.vt, 0.0) for device in PAIRS[case])
    closed, solved = switching_threshold(VDD, n, p), crossing(n, p)
    print(f"{case}, lambda 0: V_M closed form {closed:.5f} V, VTC crossing {solved:.5f} V")
    assert abs(closed - solved) < 1e-3


@pytest.mark.parametrize("case", DERIVATIVE_CASES)
def test_gain_against_vtc_derivative(case):
    n, p = PAIRS[case]
    closed, numeric = gain_at_threshold(VDD, n, p), derivative(n, p, switching_threshold(VDD, n, p))
    print(f"{case}: gain closed form {closed:.3f}, VTC derivative at closed-form V_M {numeric:.3f}")
    assert numeric == pytest.approx(closed, rel=1e-3)


@pytest.mark.parametrize("case", PAIRS)
def test_gain_against_vtc_derivative_at_crossing(case):
    n, p = PAIRS[case]
    closed, numeric = gain_at_threshold(VDD, n, p), derivative(n, p, crossing(n, p))
    print(f"{case}: gain closed form {closed:.3f}, VTC derivative at the crossing {numeric:.3f}")
    assert numeric == pytest.approx(closed, rel=1e-3)


def test_noise_margins_against_gradient_of_curve():
    # Repeat the article's own method: gradient of a 2001-point VTC, interpolated at -1
    inputs, outputs = vtc_curve(VDD, STRONG_N, DEVICE)
    slope = np.gradient(outputs, inputs)
    steep = np.where(slope < -1.0)[0]

    def crossing(first, second):
        return inputs[first] + (-1.0 - slope[first]) * (inputs[second] - inputs[first]) / (slope[second] - slope[first])

    v_il, v_ih = crossing(steep[0] - 1, steep[0]), crossing(steep[-1], steep[-1] + 1)
    margins = noise_margins(VDD, STRONG_N, DEVICE)
    print(f"V_IL {margins.v_il:.5f} / {v_il:.5f} V, V_IH {margins.v_ih:.5f} / {v_ih:.5f} V (root / gradient)")
    assert margins.v_il == pytest.approx(v_il, abs=1e-3)
    assert margins.v_ih == pytest.approx(v_ih, abs=1e-3)


def test_fall_delay_against_integral():
    ideal = Mos(k=DEVICE.k, vt=DEVICE.vt, lam=0.0)
    overdrive = VDD - ideal.vt
    integral, _ = quad(lambda vout: LOAD / drain_current_n(ideal, VDD, vout), VDD / 2, VDD, points=[overdrive])
    closed = t_phl(VDD, ideal, ideal, LOAD)
    print(f"t_pHL closed form {closed * 1e12:.3f} ps, integral of C_L / I_DN {integral * 1e12:.3f} ps")
    assert closed == pytest.approx(integral, rel=1e-6)


@pytest.mark.parametrize("case", PAIRS)
def test_short_circuit_charge_against_integral(case):
    n, p = PAIRS[case]

    def weaker(vin):
        return min(drain_current_n(Mos(n.k, n.vt, 0.0), vin, VDD), drain_current_p(Mos(p.k, p.vt, 0.0), VDD - vin, VDD))

    area, _ = quad(weaker, n.vt, VDD - p.vt, points=[switching_threshold(VDD, n, p)])
    integral = TRANSITION / VDD * area
    closed = short_circuit_charge(VDD, n, p, TRANSITION)
    print(f"{case}: short-circuit charge closed form {closed * 1e15:.4f} fC, integral {integral * 1e15:.4f} fC")
    assert closed == pytest.approx(integral, rel=1e-6)


def test_short_circuit_charge_against_symmetric_formula():
    symmetric = DEVICE.k * TRANSITION * (VDD - 2 * DEVICE.vt) ** 3 / (24 * VDD)
    assert short_circuit_charge(VDD, DEVICE, DEVICE, TRANSITION) == pytest.approx(symmetric, rel=1e-12)


def test_leakage_ratio_against_currents():
    high = subthreshold_current(1e-7, 0.0, VDD, 0.4, SLOPE_FACTOR, ARTICLE_TEMPERATURE)
    low = subthreshold_current(1e-7, 0.0, VDD, 0.2, SLOPE_FACTOR, ARTICLE_TEMPERATURE)
    print(f"subthreshold current {high * 1e12:.3f} pA at 0.4 V, {low * 1e12:.1f} pA at 0.2 V")
    assert low / high == pytest.approx(leakage_ratio(0.4, 0.2, SLOPE_FACTOR, ARTICLE_TEMPERATURE), rel=1e-12)


# Range limits

def test_threshold_at_supply_fails():
    at_supply = Mos(k=400e-6, vt=VDD, lam=0.1)
    with pytest.raises(SizingError, match=r"n\.vt = 1\.8 V is at or above the supply"):
        vtc(VDD, at_supply, DEVICE, 0.9)
    with pytest.raises(SizingError, match=r"p\.vt = 1\.8 V is at or above the supply"):
        vtc(VDD, DEVICE, at_supply, 0.9)


def test_threshold_under_supply_passes():
    under = Mos(k=400e-6, vt=VDD - HAIR, lam=0.1)
    assert vtc(VDD, under, DEVICE, 0.9) == pytest.approx(VDD, abs=1e-6)
    assert vtc(VDD, DEVICE, under, 0.9) == pytest.approx(0.0, abs=1e-6)


def test_threshold_sum_at_supply_fails():
    n, p = Mos(400e-6, 1.0, 0.1), Mos(400e-6, 0.8, 0.1)
    for check in (switching_threshold, gain_at_threshold, noise_margins):
        with pytest.raises(SizingError, match=r"n\.vt \+ p\.vt = 1\.8 V is at or above vdd"):
            check(VDD, n, p)
    assert short_circuit_charge(VDD, n, p, TRANSITION) == 0.0


def test_threshold_sum_under_supply_passes():
    n, p = Mos(400e-6, 1.0, 0.1), Mos(400e-6, 0.8 - 1e-6, 0.1)
    assert n.vt < switching_threshold(VDD, n, p) < VDD - p.vt
    assert short_circuit_charge(VDD, n, p, TRANSITION) > 0.0


def test_threshold_at_half_supply_fails_delay():
    half = Mos(k=400e-6, vt=VDD / 2, lam=0.1)
    with pytest.raises(SizingError, match=r"n\.vt = 0\.9 V is at or above vdd / 2"):
        t_phl(VDD, half, DEVICE, LOAD)
    with pytest.raises(SizingError, match=r"p\.vt = 0\.9 V is at or above vdd / 2"):
        t_plh(VDD, DEVICE, half, LOAD)


def test_threshold_under_half_supply_passes_delay():
    under = Mos(k=400e-6, vt=VDD / 2 - HAIR, lam=0.1)
    assert t_phl(VDD, under, DEVICE, LOAD) > 0.0
    assert t_plh(VDD, DEVICE, under, LOAD) > 0.0


def test_zero_or_negative_k_fails():
    for k in (0.0, -400e-6):
        with pytest.raises(SizingError, match=rf"k must be positive, got k = {k}"):
            Mos(k=k, vt=0.4, lam=0.1)


def test_zero_lambda_passes():
    ideal = Mos(k=400e-6, vt=0.4, lam=0.0)
    assert vtc(VDD, ideal, ideal, 0.5) > 1.7
    assert gain_at_threshold(VDD, ideal, ideal) == -math.inf


def test_negative_lambda_fails():
    with pytest.raises(SizingError, match="lam must not be negative, got lam = -1e-09"):
        Mos(k=400e-6, vt=0.4, lam=-HAIR)


def test_zero_threshold_fails():
    with pytest.raises(SizingError, match="vt must be positive, got vt = 0.0"):
        Mos(k=400e-6, vt=0.0, lam=0.1)


def test_zero_load_fails():
    for delay in (t_phl, t_plh):
        with pytest.raises(SizingError, match="load must be positive, got load = 0.0"):
            delay(VDD, DEVICE, DEVICE, 0.0)
        assert delay(VDD, DEVICE, DEVICE, 1e-18) > 0.0


def test_zero_transition_fails():
    with pytest.raises(SizingError, match="transition must be positive, got transition = 0.0"):
        short_circuit_charge(VDD, DEVICE, DEVICE, 0.0)
    assert short_circuit_charge(VDD, DEVICE, DEVICE, 1e-15) > 0.0


@pytest.mark.parametrize("vin", [-HAIR, VDD + 1e-12])
def test_input_outside_supply_fails(vin):
    with pytest.raises(SizingError, match=rf"vin = {vin} V is outside 0..vdd"):
        vtc(VDD, DEVICE, DEVICE, vin)


def test_input_at_rails_passes():
    assert vtc(VDD, DEVICE, DEVICE, 0.0) == pytest.approx(VDD, abs=1e-6)
    assert vtc(VDD, DEVICE, DEVICE, VDD) == pytest.approx(0.0, abs=1e-6)


def test_negative_drain_voltage_fails():
    with pytest.raises(SizingError, match="vds = -1e-09 V is negative"):
        drain_current_n(DEVICE, 1.0, -HAIR)
    assert drain_current_n(DEVICE, 1.0, 0.0) == 0.0


def test_bracket_without_sign_change_fails():
    # The NMOS tail at 30 V below threshold underflows to zero, so I_N - I_P is zero at vdd.
    deep = Mos(k=400e-6, vt=30.0, lam=0.1)
    with pytest.raises(SizingError, match="no sign change of I_N - I_P"):
        vtc(40.0, deep, DEVICE, 0.0)


def test_leakage_ratio_limits():
    assert leakage_ratio(0.4, 0.4, SLOPE_FACTOR, 300.0) == 1.0
    with pytest.raises(SizingError, match="vt_low = 0.4 V is above vt_high = 0.2 V"):
        leakage_ratio(0.2, 0.4, SLOPE_FACTOR, 300.0)
    with pytest.raises(SizingError, match="slope_factor must be at least 1"):
        leakage_ratio(0.4, 0.2, 1.0 - HAIR, 300.0)
    with pytest.raises(SizingError, match="temperature must be positive"):
        leakage_ratio(0.4, 0.2, SLOPE_FACTOR, 0.0)


def test_subthreshold_above_threshold_fails():
    assert subthreshold_current(1e-7, 0.4, VDD, 0.4, SLOPE_FACTOR, 300.0) > 0.0
    with pytest.raises(SizingError, match=re.escape(f"vgs = {0.4 + HAIR} V is above vt = 0.4 V")):
        subthreshold_current(1e-7, 0.4 + HAIR, VDD, 0.4, SLOPE_FACTOR, 300.0)


# Garbled inputs

GARBLED = [None, "0.4", float("nan"), math.inf, True]


@pytest.mark.parametrize("value", GARBLED)
@pytest.mark.parametrize("field", ["k", "vt", "lam"])
def test_garbled_device_fails(field, value):
    fields = {"k": 400e-6, "vt": 0.4, "lam": 0.1, field: value}
    with pytest.raises(SizingError, match=field):
        Mos(**fields)


@pytest.mark.parametrize("value", GARBLED)
def test_garbled_arguments_fail(value):
    calls = {
        "vdd": lambda: vtc(value, DEVICE, DEVICE, 0.9),
        "vin": lambda: vtc(VDD, DEVICE, DEVICE, value),
        "load": lambda: t_phl(VDD, DEVICE, DEVICE, value),
        "transition": lambda: short_circuit_charge(VDD, DEVICE, DEVICE, value),
        "temperature": lambda: leakage_ratio(0.4, 0.2, SLOPE_FACTOR, value),
        "slope_factor": lambda: leakage_ratio(0.4, 0.2, value, 300.0),
        "vgs": lambda: drain_current_n(DEVICE, value, 1.0),
    }
    for name, call in calls.items():
        with pytest.raises(SizingError, match=name):
            call()


@pytest.mark.parametrize("device", [None, "nmos", (400e-6, 0.4, 0.1)])
def test_garbled_device_argument_fails(device):
    with pytest.raises(SizingError, match="n must be a Mos"):
        switching_threshold(VDD, device, DEVICE)
    with pytest.raises(SizingError, match="p must be a Mos"):
        t_plh(VDD, DEVICE, device, LOAD)


@pytest.mark.parametrize("points", [1, 2.5, "10", None, True])
def test_garbled_point_count_fails(points):
    with pytest.raises(SizingError, match="points must be an integer"):
        vtc_curve(VDD, DEVICE, DEVICE, points)
