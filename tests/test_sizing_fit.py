# Sizing fit tests

import math
from pathlib import Path

import numpy as np
import pytest

from bondpitch.bench.run import corner_of
from bondpitch.sizing import fit
from bondpitch.sizing.fit import FitError, Sweep

CASES = Path(__file__).parent / "cases"
PHI = fit.thermal_voltage(25.0)


def made_up(k=2e-3, vt=0.5123, lam=0.05, n=1.35, i0=2e-7, supply=3.3) -> Sweep:
    # square law and subthreshold current of a known device on the sweep's grid
    gate = np.arange(fit.GATE_POINTS) * fit.GATE_STEP * supply
    drain = (np.arange(fit.DRAIN_POINTS) + 1) * fit.DRAIN_STEP * supply
    vgs, vds = (each.ravel() for each in np.meshgrid(gate, drain, indexing="ij"))
    overdrive = vgs - vt
    linear = k * (overdrive * vds - vds ** 2 / 2)
    saturated = k / 2 * overdrive ** 2 * (1 + lam * vds)
    weak = i0 * np.exp(overdrive / (n * PHI)) * (1 - np.exp(-vds / PHI))
    current = np.where(overdrive < 0, weak, np.where(vds < overdrive, linear, saturated))
    return Sweep(vgs, vds, current, supply, 25.0)


def test_fit_recovers_a_made_up_device():
    sweep = made_up()
    k, vt, lam, rms = fit.strong_fit(sweep)
    n, i0 = fit.weak_fit(sweep, vt)
    print(f"k {k:.6g}, V_T {vt:.6g}, lambda {lam:.6g}, n {n:.6g}, I_0 {i0:.6g}, rms {rms:.3g}")
    assert k == pytest.approx(2e-3, rel=1e-3)
    assert vt == pytest.approx(0.5123, abs=5e-4)
    assert lam == pytest.approx(0.05, rel=5e-3)
    assert n == pytest.approx(1.35, rel=5e-3)
    assert i0 == pytest.approx(2e-7, rel=0.02)
    assert rms < 1e-3


def test_fit_follows_each_parameter_the_right_way():
    base = fit.strong_fit(made_up())
    higher = fit.strong_fit(made_up(k=4e-3, vt=0.7, lam=0.1))
    print(base, higher)
    assert higher[0] == pytest.approx(2 * base[0], rel=2e-3)
    assert higher[1] > base[1] + 0.18 and higher[2] > 1.9 * base[2]


def test_fit_device_scales_by_width_over_length():
    each = fit.device("hv", "n", 0.45)
    result = fit.fit_device(each, made_up(), [1e-15, 2e-15, 3e-15], "tt")
    print(result)
    assert result.kp == pytest.approx(2e-3 * 0.45 / 5, rel=1e-3)
    assert result.i0 == pytest.approx(2e-7 * 0.45 / 5, rel=0.02)
    assert result.cg == pytest.approx(2e-15 / 5e-6)


# Limits of the fit

def top_only(vgs: np.ndarray, sweep: Sweep) -> Sweep:
    top = np.isclose(sweep.vds, sweep.supply)
    keep = top & np.isin(np.round(sweep.vgs, 9), np.round(vgs, 9))
    return Sweep(sweep.vgs[keep], sweep.vds[keep], sweep.current[keep], sweep.supply, sweep.temp)


@pytest.mark.parametrize("below, passes", [(2, False), (3, True)])
def test_weak_fit_wants_three_points_below_threshold(below, passes):
    sweep = made_up()
    gate = np.unique(sweep.vgs)
    vt = 0.5123
    under = gate[gate <= vt - fit.WEAK_MARGIN][-below:]
    cut = top_only(np.concatenate([under, gate[gate > vt]]), sweep)
    print(f"{below} points below threshold: {under}")
    if passes:
        n, _ = fit.weak_fit(cut, vt)
        assert n == pytest.approx(1.35, rel=5e-3)
    else:
        with pytest.raises(FitError, match=f"only {below} points lie below"):
            fit.weak_fit(cut, vt)


def test_flat_current_fails():
    sweep = made_up()
    flat = Sweep(sweep.vgs, sweep.vds, np.full_like(sweep.current, 1e-6), sweep.supply, sweep.temp)
    with pytest.raises(FitError, match="never rises"):
        fit.threshold_guess(flat)


@pytest.mark.parametrize("rise, passes", [(9.9, False), (10.1, True)])
def test_current_must_rise_ten_times_over_the_gate_sweep(rise, passes):
    sweep = made_up()
    current = 1e-6 * (1 + (rise - 1) * sweep.vgs / sweep.supply)
    slow = Sweep(sweep.vgs, sweep.vds, current, sweep.supply, sweep.temp)
    if passes:
        print(f"rise {rise}: V_T guess {fit.threshold_guess(slow):.3f} V")
    else:
        with pytest.raises(FitError, match="less than 10 times"):
            fit.threshold_guess(slow)


def test_current_against_polarity_fails():
    devices = (fit.device("lv", "n", 0.13),)
    points = fit.GATE_POINTS * fit.DRAIN_POINTS
    figures = {"points": [float(points)], "gate": [0.5] * points, "drain": [0.5] * points,
               "id1": [1e-6] * (points - 1) + [-1e-15], "cg1": [1e-15] * 3}
    with pytest.raises(FitError, match="-1e-15 A against its polarity"):
        fit.sweeps_of(figures, devices, {"vdd": 1.2}, 25.0)
    figures["id1"][-1] = 1e-15
    assert len(fit.sweeps_of(figures, devices, {"vdd": 1.2}, 25.0)) == 1


def test_short_sweep_fails():
    devices = (fit.device("lv", "n", 0.13),)
    points = fit.GATE_POINTS * fit.DRAIN_POINTS - 1
    figures = {"points": [float(points)], "gate": [0.5] * points, "drain": [0.5] * points,
               "id1": [1e-6] * points, "cg1": [1e-15] * 3}
    with pytest.raises(FitError, match=f"{points}.0\\] points, expected {points + 1}"):
        fit.sweeps_of(figures, devices, {"vdd": 1.2}, 25.0)


# Deck

def test_deck_prints_every_device_and_the_grid():
    devices = (fit.device("lv", "n", 0.13), fit.device("hv", "p", 1.0))
    deck = fit.deck_text(devices)
    netlist = fit.netlist_text(devices, {"vdd": 1.2, "vddio": 3.3})
    print(deck, netlist)
    assert deck.splitlines()[0] and not deck.startswith(".")
    assert "dc vgate 0 1 0.0078125 vdrain 0.0625 1 0.0625" in deck and ".option abstol=1e-16" in deck
    assert "let id2 = -1 * i(vmeter2)" in deck and "@n.xdev2.nsg13_hv_pmos[cgg]" in deck
    assert "egate1 g1 0 sweep_gate 0 1.2" in netlist and "egate2 g2 0 sweep_gate 0 -3.3" in netlist
    assert "xdev2 m2 g2 0 0 sg13_hv_pmos w=5u l=1u ng=1 m=1" in netlist
    assert fit.expected(devices) == {"points": 1, "gate": 2064, "drain": 2064, "id1": 2064, "cg1": 3,
                                     "id2": 2064, "cg2": 3}


def test_device_names_and_lengths():
    print([each.name for each in fit.DEVICES])
    assert [each.name for each in fit.DEVICES] == ["lv_nmos_l0.13", "lv_pmos_l0.13", "hv_nmos_l0.45",
                                                   "hv_pmos_l0.45", "hv_nmos_l1", "hv_pmos_l1"]
    assert fit.DEVICES[1].sign == -1 and fit.DEVICES[2].length == pytest.approx(0.45e-6)


# Fits file

def test_case_file_reads():
    table = fit.read_table(CASES / "fits_case.toml")
    each = table.find("hv_nmos_l0.45", "tt")
    print(table.commit, each)
    assert table.commit == "0000000" and each.kp == 8.3e-5 and each.vt == 0.55
    assert each.off_current(10e-6) == pytest.approx(1.2e-7 * 10 / 0.45)


def test_table_round_trip(tmp_path):
    table = fit.read_table(CASES / "fits_case.toml")
    path = tmp_path / "fits.toml"
    path.write_text(fit.write_table(table))
    print(path.read_text())
    assert fit.read_table(path) == table
    assert path.read_text().startswith("# Square-law and subthreshold fits")


@pytest.mark.parametrize("case, words", [
    ("fits_missing.toml", "is missing; run make fits"),
    ("fits_garbled.toml", "not readable TOML"),
    ("fits_no_run.toml", "wants a \\[run\\] table"),
    ("fits_no_lambda.toml", "missing: lambda_per_v"),
    ("fits_text_kp.toml", "kp_a_per_v2 = '8.3e-05', not a finite number"),
    ("fits_twice.toml", "repeats hv_nmos_l0.45 at tt"),
    ("fits_vt_at_supply.toml", "V_T = 3.3 V outside 0 to its supply"),
    ("fits_negative_lambda.toml", "negative lambda"),
    ("fits_zero_kp.toml", "kp = 0.0, which must be positive"),
    ("fits_polarity.toml", "polarity 'x'"),
])
def test_broken_fits_fail(case, words):
    with pytest.raises(FitError, match=words):
        fit.read_table(CASES / case)


@pytest.mark.parametrize("case", ["fits_vt_below_supply.toml", "fits_zero_lambda.toml"])
def test_fits_just_inside_the_limits_read(case):
    assert len(fit.read_table(CASES / case).fits) == 1


def test_unknown_fit_fails():
    with pytest.raises(FitError, match="no hv_nmos_l0.45 at ss"):
        fit.read_table(CASES / "fits_case.toml").find("hv_nmos_l0.45", "ss")


def test_committed_table_covers_every_device_and_corner():
    table = fit.read_table()
    print(f"fits of {table.commit} at {table.utc}")
    for each in fit.DEVICES:
        for corner in fit.FIT_CORNERS:
            found = table.find(each.name, corner)
            assert found.temp == fit.FIT_TEMP and found.length == pytest.approx(each.length)
    assert len(table.fits) == len(fit.DEVICES) * len(fit.FIT_CORNERS)


# Refit of one device against the committed table

def test_refit_matches_the_committed_table(tmp_path):
    each = next(device for device in fit.DEVICES if device.name == "hv_nmos_l0.45")
    print(f"refitting {each.name} at tt in {tmp_path}")
    fresh = fit.run_fits((each,), [corner_of(f"tt@{fit.FIT_TEMP:g}")], tmp_path, workers=1)[0]
    table = fit.read_table().find(each.name, "tt")
    for key in ("kp", "vt", "lam", "n", "i0", "cg"):
        print(f"{key}: refit {getattr(fresh, key):.6g}, table {getattr(table, key):.6g}")
        assert getattr(fresh, key) == pytest.approx(getattr(table, key), rel=1e-3)
    assert math.isclose(fresh.supply, table.supply)
