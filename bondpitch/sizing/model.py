# Long-channel inverter model

import math
from dataclasses import dataclass
from numbers import Integral, Real

import numpy as np
from scipy import constants
from scipy.optimize import brentq

# Subthreshold tail of the square-law model, as the article's Python implementation sets it.
# It keeps the KCL bracket signed in regions 1 and 5, where an exact zero would leave brentq
# without a sign change. Above threshold it is far below the square-law current.
SLOPE_FACTOR = 1.3
THERMAL_VOLTAGE = 0.026

VTC_POINTS = 2001


class SizingError(ValueError):
    pass


# Input checks

def _number(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, Real):
        raise SizingError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SizingError(f"{name} must be finite, got {name} = {value}")
    return value


def _positive(name: str, value) -> float:
    value = _number(name, value)
    if value <= 0:
        raise SizingError(f"{name} must be positive, got {name} = {value}")
    return value


def _supply(vdd) -> float:
    return _positive("vdd", vdd)


def _device(name: str, device, vdd: float) -> "Mos":
    if not isinstance(device, Mos):
        raise SizingError(f"{name} must be a Mos, got {device!r}")
    if device.vt >= vdd:
        raise SizingError(f"{name}.vt = {device.vt} V is at or above the supply vdd = {vdd} V")
    return device


def _pair(vdd, n, p) -> tuple[float, "Mos", "Mos"]:
    vdd = _supply(vdd)
    return vdd, _device("n", n, vdd), _device("p", p, vdd)


def _window(vdd: float, n: "Mos", p: "Mos") -> None:
    if n.vt + p.vt >= vdd:
        raise SizingError(
            f"n.vt + p.vt = {n.vt + p.vt} V is at or above vdd = {vdd} V, "
            "so both devices are never on together and the inverter has no transition region"
        )


def _input(vin, vdd: float) -> float:
    vin = _number("vin", vin)
    if not 0.0 <= vin <= vdd:
        raise SizingError(f"vin = {vin} V is outside 0..vdd = 0..{vdd} V")
    return vin


@dataclass(frozen=True)
class Mos:
    """One device of the inverter in the square-law model.

    k is the article's transconductance parameter k = mu * C_ox * W / L in A/V^2, so a
    saturated device carries k / 2 * V_ov^2 (not the k' = mu * C_ox / 2 convention). vt is the
    threshold magnitude in V, positive for both NMOS and PMOS, and lam the channel-length
    modulation in 1/V.

    Reference: "What is a CMOS inverter? Derivation and implementation of the transfer
    characteristic, noise margins and power consumption", section "MOSFET current model",
    subsections "Square-law model (long-channel approximation)" and "Writing the PMOS signs as
    magnitudes".
    """

    k: float
    vt: float
    lam: float

    def __post_init__(self):
        _positive("k", self.k)
        _positive("vt", self.vt)
        if _number("lam", self.lam) < 0:
            raise SizingError(f"lam must not be negative, got lam = {self.lam}")


@dataclass(frozen=True)
class NoiseMargins:
    v_il: float
    v_ih: float
    v_ol: float
    v_oh: float
    nm_l: float
    nm_h: float


# Square-law device

def _current(device: Mos, vgs: float, vds: float) -> tuple[float, float, float]:
    # Return the current and its derivatives by vgs and vds
    overdrive = vgs - device.vt
    if overdrive <= 0:
        thermal = THERMAL_VOLTAGE
        scale = SLOPE_FACTOR * thermal
        i0 = 0.5 * device.k * scale**2
        front = i0 * math.exp(overdrive / scale)
        current = front * -math.expm1(-vds / thermal)
        return current, current / scale, front * math.exp(-vds / thermal) / thermal
    modulation = 1.0 + device.lam * vds
    if vds < overdrive:
        bare = device.k * (overdrive * vds - 0.5 * vds**2)
        return (
            bare * modulation,
            device.k * vds * modulation,
            device.k * (overdrive - vds) * modulation + device.lam * bare,
        )
    bare = 0.5 * device.k * overdrive**2
    return bare * modulation, device.k * overdrive * modulation, device.lam * bare


def _terminal(name: str, value) -> float:
    value = _number(name, value)
    if value < 0:
        raise SizingError(f"{name} = {value} V is negative, and the model covers {name} >= 0 only")
    return value


def drain_current_n(n: Mos, vgs, vds) -> float:
    """Drain current of the NMOS in A, in the article's three regions.

    Cutoff carries the subthreshold tail I0 * exp(V_ov / (n * phi_t)) * (1 - exp(-V_DS / phi_t))
    with I0 = k / 2 * (n * phi_t)^2, n = 1.3 and phi_t = 26 mV. The linear region carries the
    factor (1 + lam * V_DS) as the article's implementation does, which keeps the current
    continuous at pinch-off. The article's region equations leave that factor out of the linear
    region.

    Reference: "What is a CMOS inverter? Derivation and implementation of the transfer
    characteristic, noise margins and power consumption", sections "MOSFET current model"
    (square-law model and subthreshold current) and "Implementation and visualisation in Python"
    (implementing the model and solving the VTC numerically).
    """
    if not isinstance(n, Mos):
        raise SizingError(f"n must be a Mos, got {n!r}")
    return _current(n, _number("vgs", vgs), _terminal("vds", vds))[0]


def drain_current_p(p: Mos, vsg, vsd) -> float:
    """Drain current magnitude of the PMOS in A, from its magnitudes V_SG and V_SD.

    The article writes the PMOS in magnitudes, so this is drain_current_n with V_in replaced by
    V_DD - V_in and V_out by V_DD - V_out.

    Reference: "What is a CMOS inverter? Derivation and implementation of the transfer
    characteristic, noise margins and power consumption", section "MOSFET current model",
    subsection "Writing the PMOS signs as magnitudes".
    """
    if not isinstance(p, Mos):
        raise SizingError(f"p must be a Mos, got {p!r}")
    return _current(p, _number("vsg", vsg), _terminal("vsd", vsd))[0]


# Transfer characteristic

def _solve(vdd: float, n: Mos, p: Mos, vin: float) -> float:
    def balance(vout):
        return _current(n, vin, vout)[0] - _current(p, vdd - vin, vdd - vout)[0]

    low, high = balance(0.0), balance(vdd)
    if not (low < 0.0 < high):
        raise SizingError(
            f"no sign change of I_N - I_P over vout = 0..{vdd} V at vin = {vin} V "
            f"(I_N - I_P is {low:.3e} A at 0 V and {high:.3e} A at vdd), so brentq has no bracket"
        )
    return brentq(balance, 0.0, vdd, xtol=1e-14, rtol=1e-15)


def vtc(vdd, n: Mos, p: Mos, vin) -> float:
    """Output voltage in V for one input, from KCL I_DN = I_DP solved by brentq over 0..V_DD.

    Both devices keep their channel-length modulation. I_DN - I_DP rises monotonically with
    V_out, so the root is unique.

    Reference: "What is a CMOS inverter? Derivation and implementation of the transfer
    characteristic, noise margins and power consumption", sections "Derivation of the transfer
    characteristic (VTC)" (the five operating regions) and "Implementation and visualisation in
    Python".
    """
    vdd, n, p = _pair(vdd, n, p)
    return _solve(vdd, n, p, _input(vin, vdd))


def vtc_curve(vdd, n: Mos, p: Mos, points=VTC_POINTS) -> tuple[np.ndarray, np.ndarray]:
    """Input and output arrays of the VTC over 0..V_DD at evenly spaced inputs.

    The default of 2001 points is the article's grid.

    Reference: "What is a CMOS inverter? Derivation and implementation of the transfer
    characteristic, noise margins and power consumption", section "Implementation and
    visualisation in Python".
    """
    vdd, n, p = _pair(vdd, n, p)
    if isinstance(points, bool) or not isinstance(points, Integral) or points < 2:
        raise SizingError(f"points must be an integer of at least 2, got points = {points!r}")
    inputs = np.linspace(0.0, vdd, int(points))
    return inputs, np.array([_solve(vdd, n, p, float(vin)) for vin in inputs])


def _slope_terms(vdd: float, n: Mos, p: Mos, vin: float) -> tuple[float, float]:
    # Return the summed transconductance and output conductance on the VTC at vin.
    vout = _solve(vdd, n, p, vin)
    _, gm_n, gd_n = _current(n, vin, vout)
    _, gm_p, gd_p = _current(p, vdd - vin, vdd - vout)
    return gm_n + gm_p, gd_n + gd_p


# Switching threshold and gain

def _threshold(vdd: float, n: Mos, p: Mos) -> float:
    ratio = math.sqrt(p.k / n.k)
    return (n.vt + ratio * (vdd - p.vt)) / (1.0 + ratio)


def switching_threshold(vdd, n: Mos, p: Mos) -> float:
    """Switching threshold V_M in V, closed form with r = sqrt(k_p / k_n).

    V_M = (V_THN + r * (V_DD - |V_THP|)) / (1 + r). The closed form leaves out channel-length
    modulation and needs V_THN + |V_THP| < V_DD, so that both devices are saturated at V_M.

    Reference: "What is a CMOS inverter? Derivation and implementation of the transfer
    characteristic, noise margins and power consumption", section "Derivation of the switching
    threshold V_M and design by W/L ratio".
    """
    vdd, n, p = _pair(vdd, n, p)
    _window(vdd, n, p)
    return _threshold(vdd, n, p)


def gain_at_threshold(vdd, n: Mos, p: Mos) -> float:
    """Small-signal gain dV_out/dV_in at V_M, with channel-length modulation (negative).

    A_v = -(g_mn + g_mp) / (g_dn + g_dp), both devices saturated at V_out = V_in = V_M. With
    lam zero in both devices the gain is the article's ideal limit, minus infinity.

    Reference: "What is a CMOS inverter? Derivation and implementation of the transfer
    characteristic, noise margins and power consumption", section "Gain in the transition
    region", subsection "Derivation by small-signal analysis".
    """
    vdd, n, p = _pair(vdd, n, p)
    _window(vdd, n, p)
    vm = _threshold(vdd, n, p)
    overdrive_n = vm - n.vt
    overdrive_p = vdd - vm - p.vt
    gm = n.k * overdrive_n * (1.0 + n.lam * vm) + p.k * overdrive_p * (1.0 + p.lam * (vdd - vm))
    gd = 0.5 * n.lam * n.k * overdrive_n**2 + 0.5 * p.lam * p.k * overdrive_p**2
    if gd == 0.0:
        return -math.inf
    return -gm / gd


# Noise margins

def noise_margins(vdd, n: Mos, p: Mos) -> NoiseMargins:
    """V_IL and V_IH at the VTC's slope -1 points, and NM_L = V_IL - V_OL, NM_H = V_OH - V_IH.

    The slope comes from the same KCL by implicit differentiation,
    dV_out/dV_in = -(g_mn + g_mp) / (g_dn + g_dp), so the slope is -1 where the summed
    transconductance equals the summed output conductance. brentq finds V_IL between V_THN and
    V_M and V_IH between V_M and V_DD - |V_THP|. V_OH and V_OL are the VTC at 0 and V_DD.

    Reference: "What is a CMOS inverter? Derivation and implementation of the transfer
    characteristic, noise margins and power consumption", section "Noise margins" (why slope -1
    is the boundary, the condition for V_IL).
    """
    vdd, n, p = _pair(vdd, n, p)
    _window(vdd, n, p)
    vm = _threshold(vdd, n, p)

    # Find each slope -1 point by its conductance balance
    def excess(vin):
        gm, gd = _slope_terms(vdd, n, p, vin)
        return gd - gm

    points = []
    for name, low, high in (("V_IL", n.vt, vm), ("V_IH", vm, vdd - p.vt)):
        at_low, at_high = excess(low), excess(high)
        if not (at_low * at_high < 0.0):
            raise SizingError(
                f"no slope -1 point for {name} between {low} V and {high} V "
                f"(g_d - g_m is {at_low:.3e} S and {at_high:.3e} S), so brentq has no bracket"
            )
        points.append(brentq(excess, low, high, xtol=1e-12, rtol=1e-12))
    v_il, v_ih = points

    # Read the output levels at the rails
    v_oh = _solve(vdd, n, p, 0.0)
    v_ol = _solve(vdd, n, p, vdd)
    return NoiseMargins(v_il, v_ih, v_ol, v_oh, v_il - v_ol, v_oh - v_ih)


# Short-circuit charge

def short_circuit_charge(vdd, n: Mos, p: Mos, transition) -> float:
    """Charge in C that flows from V_DD to ground during one input ramp of the given duration.

    Veendrick's model: the input is a ramp V_DD * t / tau, the output follows the input, and the
    current is the saturation current of whichever device is weaker, without channel-length
    modulation. The article integrates the symmetric inverter,
    Q_sc = k * tau * (V_DD - 2 V_T)^3 / (24 V_DD). For unequal devices the same integral splits at
    the closed-form V_M, where the two saturation currents are equal,
    Q_sc = tau / V_DD * (k_n * (V_M - V_THN)^3 + k_p * (V_DD - |V_THP| - V_M)^3) / 6,
    which is the article's figure when the devices match. With V_THN + |V_THP| >= V_DD the
    devices are never on together and the charge is zero.

    Reference: "What is a CMOS inverter? Derivation and implementation of the transfer
    characteristic, noise margins and power consumption", section "Three-component breakdown of
    power consumption", subsection "Short-circuit current".
    """
    vdd, n, p = _pair(vdd, n, p)
    transition = _positive("transition", transition)
    if n.vt + p.vt >= vdd:
        return 0.0
    vm = _threshold(vdd, n, p)
    area = (n.k * (vm - n.vt) ** 3 + p.k * (vdd - p.vt - vm) ** 3) / 6.0
    return transition / vdd * area


# Propagation delay

def _fall_time(vdd: float, device: Mos, name: str, load: float) -> float:
    if device.vt >= vdd / 2:
        raise SizingError(
            f"{name}.vt = {device.vt} V is at or above vdd / 2 = {vdd / 2} V, where the output "
            "reaches vdd / 2 still in saturation and the two-part closed form does not hold"
        )
    overdrive = vdd - device.vt
    return load / (device.k * overdrive) * (2.0 * device.vt / overdrive + math.log(4.0 * overdrive / vdd - 1.0))


def t_phl(vdd, n: Mos, p: Mos, load) -> float:
    """High-to-low propagation delay in s for a step input and a load capacitance in F.

    t_pHL = C_L / (k_n V_ov) * (2 V_THN / V_ov + ln(4 V_ov / V_DD - 1)) with V_ov = V_DD - V_THN:
    saturation from V_DD down to V_ov, then the linear region down to V_DD / 2. Channel-length
    modulation is left out. The form needs V_THN < V_DD / 2.

    Reference: "What is a CMOS inverter? Derivation and implementation of the transfer
    characteristic, noise margins and power consumption", section "Derivation of propagation
    delay", subsection "Exact derivation by integration".
    """
    vdd, n, p = _pair(vdd, n, p)
    return _fall_time(vdd, n, "n", _positive("load", load))


def t_plh(vdd, n: Mos, p: Mos, load) -> float:
    """Low-to-high propagation delay in s, the t_pHL closed form with the PMOS's k_p and |V_THP|.

    The article derives t_pHL only. The rising edge follows from the same formula by the
    inverter's symmetry about V_DD (V_out to V_DD - V_out, NMOS to PMOS).

    Reference: "What is a CMOS inverter? Derivation and implementation of the transfer
    characteristic, noise margins and power consumption", sections "Derivation of propagation
    delay" and "MOSFET current model" (writing the PMOS signs as magnitudes).
    """
    vdd, n, p = _pair(vdd, n, p)
    return _fall_time(vdd, p, "p", _positive("load", load))


# Subthreshold leakage

def thermal_voltage(temperature) -> float:
    """Thermal voltage kT/q in V at a temperature in K."""
    return constants.k * _positive("temperature", temperature) / constants.e


def _slope_factor(value) -> float:
    value = _number("slope_factor", value)
    if value < 1.0:
        raise SizingError(f"slope_factor must be at least 1, got slope_factor = {value}")
    return value


def subthreshold_current(i0, vgs, vds, vt, slope_factor, temperature) -> float:
    """Subthreshold drain current in A, I0 * exp((V_GS - V_TH) / (n phi_t)) * (1 - exp(-V_DS / phi_t)).

    i0 is the current scale I0 in A, vgs, vds and vt in V (vgs at most vt), slope_factor the
    subthreshold factor n (at least 1) and temperature in K, with phi_t = kT/q.

    Reference: "What is a CMOS inverter? Derivation and implementation of the transfer
    characteristic, noise margins and power consumption", section "MOSFET current model",
    subsection "Is the cutoff region really zero? Subthreshold current".
    """
    i0 = _positive("i0", i0)
    vgs = _number("vgs", vgs)
    vds = _terminal("vds", vds)
    vt = _positive("vt", vt)
    thermal = thermal_voltage(temperature)
    scale = _slope_factor(slope_factor) * thermal
    if vgs > vt:
        raise SizingError(f"vgs = {vgs} V is above vt = {vt} V, outside the subthreshold model")
    return i0 * math.exp((vgs - vt) / scale) * -math.expm1(-vds / thermal)


def leakage_ratio(vt_high, vt_low, slope_factor, temperature) -> float:
    """Factor by which the subthreshold current at equal V_GS and V_DS rises when the threshold
    falls from vt_high to vt_low, exp((vt_high - vt_low) / (n phi_t)).

    Reference: "What is a CMOS inverter? Derivation and implementation of the transfer
    characteristic, noise margins and power consumption", section "MOSFET current model",
    subsection "Is the cutoff region really zero? Subthreshold current", and section
    "Three-component breakdown of power consumption", subsection "Leakage power".
    """
    vt_high = _positive("vt_high", vt_high)
    vt_low = _positive("vt_low", vt_low)
    if vt_low > vt_high:
        raise SizingError(f"vt_low = {vt_low} V is above vt_high = {vt_high} V")
    scale = _slope_factor(slope_factor) * thermal_voltage(temperature)
    return math.exp((vt_high - vt_low) / scale)
