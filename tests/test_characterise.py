# Characterisation tests

import math
import re
import os
from pathlib import Path

import pytest

from bondpitch.bench import characterise
from bondpitch.bench.run import Job, run_many

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NETLIST = ROOT / "build" / "extracted" / "bp_term.spice"
BIAS_NETLIST = ROOT / "build" / "extracted" / "bp_bias.spice"
LIBERTY = ROOT / "build" / "lib" / "bondpitch_tt.lib"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
EPSILON_0 = 8.854e-12


# Corners

def test_spec_corners_reads_the_specification():
    corners = {corner.name: corner for corner in characterise.spec_corners()}
    print(f"corners {corners}")
    assert list(corners) == ["tt", "ss"]
    tt, ss = corners["tt"], corners["ss"]
    assert (tt.process, tt.vdd, tt.vddio, tt.temp) == ("tt", 1.2, 3.3, 25.0)
    assert (tt.res, tt.cap, tt.hbt) == ("typ", "typ", "typ")
    assert (ss.process, ss.vdd, ss.vddio, ss.temp) == ("ss", 1.08, 3.0, 125.0)
    assert (ss.res, ss.cap, ss.hbt) == ("wcs", "wcs", "wcs")


def test_spec_corners_missing_file_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="specification .*nokit.toml is missing"):
        characterise.spec_corners(tmp_path / "nokit.toml")


@pytest.mark.parametrize("case, words", [
    ("characterise_garbled.toml", "is not readable TOML"),
    ("characterise_no_vddio.toml", "corner ss has no number for params.vddio"),
    ("characterise_text_temp.toml", "corner tt has no number for temp"),
    ("characterise_no_corner.toml", "has no \\[\\[corner\\]\\] tables"),
])
def test_spec_corners_garbled_file_fails(case, words):
    with pytest.raises(characterise.CharacteriseError, match=f"{case}.* {words}|{case} {words}"):
        characterise.spec_corners(CASES / case)


# Plausibility

def fake_runs(monkeypatch, value: float) -> None:
    figures = {"padp_pf": [0.9], "padn_pf": [0.9], "en_pf": [value], "bias_pf": [0.02]}
    monkeypatch.setattr(characterise, "run_many", lambda jobs: [figures for _ in jobs])


@pytest.mark.parametrize("value", [1e-6, 99.99])
def test_plausible_capacitance_passes(tmp_path, monkeypatch, value):
    fake_runs(monkeypatch, value)
    netlist = tmp_path / "bp_term.spice"
    netlist.write_text("* stand-in\n")
    table = characterise.capacitances("bp_term", netlist, characterise.spec_corners())
    assert table["tt"]["en"] == value and table["ss"]["padp"] == 0.9


@pytest.mark.parametrize("value", [0.0, -0.01, 100.0])
def test_implausible_capacitance_fails(tmp_path, monkeypatch, value):
    fake_runs(monkeypatch, value)
    netlist = tmp_path / "bp_term.spice"
    netlist.write_text("* stand-in\n")
    with pytest.raises(characterise.CharacteriseError, match=f"bp_term pin en at tt: capacitance {value} pF"):
        characterise.capacitances("bp_term", netlist, characterise.spec_corners())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no extracted netlist .*nokit.spice"):
        characterise.capacitances("bp_term", tmp_path / "nokit.spice", characterise.spec_corners())


# Liberty capacitance against AC analysis

def extracted() -> Path:
    if not NETLIST.is_file():
        message = f"{NETLIST} is missing; run make extract first"
        if os.environ.get("CI"):
            pytest.fail(message)
        pytest.skip(message)
    return NETLIST


def test_missing_extraction_fails_in_ci(tmp_path, monkeypatch):
    monkeypatch.setattr(f"{__name__}.NETLIST", tmp_path / "nokit.spice")
    monkeypatch.setenv("CI", "true")
    with pytest.raises(pytest.fail.Exception, match="nokit.spice is missing; run make extract first"):
        extracted()
    monkeypatch.delenv("CI")
    with pytest.raises(pytest.skip.Exception, match="nokit.spice is missing"):
        extracted()


def trapezoid(xs: list[float], ys: list[float]) -> float:
    return sum((x1 - x0) * (y0 + y1) / 2 for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]))


def liberty_capacitance(path: Path, library: str, cell: str, pins: list[str]) -> dict[str, float]:
    # read the pins' capacitance in pF from a characterised library
    if not path.is_file():
        raise AssertionError(f"{path} is missing; run make characterise first")
    text = path.read_text(errors="replace")
    if not re.search(rf"^library \({library}\) {{$", text, re.MULTILINE):
        raise AssertionError(f"{path} is not the library {library}")
    if not re.search(r"^  capacitive_load_unit \(1, pf\) ;$", text, re.MULTILINE):
        raise AssertionError(f"{path} does not give capacitance in pF")
    body = re.search(rf"^  cell \({cell}\) {{$(.*?)^  }}$", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise AssertionError(f"{path} has no cell {cell}")

    figures = {}
    for pin in pins:
        block = re.search(rf"^    pin \({pin}\) {{$(.*?)^    }}$", body.group(1), re.MULTILINE | re.DOTALL)
        if not block:
            raise AssertionError(f"{path} has no pin {pin} in cell {cell}")
        values = re.findall(r"^      capacitance : (\d+\.\d+) ;$", block.group(1), re.MULTILINE)
        if len(values) != 1:
            raise AssertionError(f"{path} gives pin {pin} of {cell} {len(values)} readable capacitances, not one")
        figures[pin] = float(values[0])
    print(f"{path.name}, {cell}: " + ", ".join(f"{pin} {value} pF" for pin, value in figures.items()))
    return figures


def newer(library: Path, netlist: Path) -> None:
    # refuse a library that was written before the netlist, because its figures belong to an older layout
    if library.stat().st_mtime < netlist.stat().st_mtime:
        raise AssertionError(f"{library} is older than {netlist}; run make characterise again")


def test_liberty_older_than_its_netlist_fails(tmp_path):
    library, netlist = tmp_path / "bondpitch_tt.lib", tmp_path / "bp_term.spice"
    library.write_text("/* stand-in */\n")
    netlist.write_text("* stand-in\n")
    os.utime(library, (1000, 1000))
    os.utime(netlist, (1000, 1000))
    newer(library, netlist)
    os.utime(netlist, (1001, 1001))
    with pytest.raises(AssertionError, match="bondpitch_tt.lib is older than .*bp_term.spice"):
        newer(library, netlist)


def test_liberty_capacitance_reads_the_pins():
    figures = liberty_capacitance(CASES / "liberty_tt.lib", "bondpitch_tt", "bp_term", ["padp", "en"])
    assert figures == {"padp": 1.02871, "en": 0.03445}


@pytest.mark.parametrize("case, words", [
    ("nokit_tt.lib", "nokit_tt.lib is missing; run make characterise first"),
    ("liberty_garbled.lib", "gives pin en of bp_term 0 readable capacitances, not one"),
    ("liberty_no_en.lib", "has no pin en in cell bp_term"),
    ("liberty_in_ff.lib", "liberty_in_ff.lib does not give capacitance in pF"),
])
def test_liberty_capacitance_missing_or_garbled_fails(case, words):
    with pytest.raises(AssertionError, match=words):
        liberty_capacitance(CASES / case, "bondpitch_tt", "bp_term", ["padp", "en"])


@pytest.fixture(scope="module")
def pin_capacitances(tmp_path_factory) -> tuple[dict, dict]:
    netlist = extracted()
    tt = next(corner for corner in characterise.spec_corners() if corner.name == "tt")

    # take the charge figures that characterisation wrote from this netlist
    charge = liberty_capacitance(LIBERTY, "bondpitch_tt", "bp_term", ["padp", "en"])
    newer(LIBERTY, netlist)

    expect_ac = {"padp_ac_pf": 1, "en_fraction": 11, "en_ac_pf": 11}
    print(f"running pin_cap_ac.sp at tt on {netlist}")
    root = tmp_path_factory.mktemp("pin_cap_ac")
    ac = run_many([Job(CASES / "pin_cap_ac.sp", tt, netlist, expect=expect_ac, root=root)], workers=1)[0]
    return charge, ac


def test_pin_capacitance_matches_ac_analysis(pin_capacitances):
    # compare padp at its 1.2 V midpoint
    charge, ac = pin_capacitances
    padp, padp_ac = charge["padp"], ac["padp_ac_pf"][0]
    print(f"padp: {padp:.4f} pF by charge, {padp_ac:.4f} pF by AC at 1 MHz")
    assert math.isclose(padp, padp_ac, rel_tol=0.10), f"padp {padp} pF against {padp_ac} pF"


def test_en_capacitance_matches_ac_analysis(pin_capacitances):
    # average the en AC capacitance over the full swing
    # The AC samples miss the charge that the level shifter couples back into en when it snaps over, so the
    # charge figure is expected above the average. A band of 0.75 to 1.5 still fails a figure off by a factor of 2.
    charge, ac = pin_capacitances
    en = charge["en"]
    fractions, values = ac["en_fraction"], ac["en_ac_pf"]
    assert fractions[0] == 0 and fractions[-1] == 1
    en_ac = trapezoid(fractions, values)
    ratio = en / en_ac
    print(f"en: {en * 1000:.2f} fF by charge, {en_ac * 1000:.2f} fF by AC over 0 to vdd, ratio {ratio:.3f}")
    assert 0.75 <= ratio <= 1.5, f"en {en} pF against {en_ac} pF"


# Bias line capacitance

def hv_oxide_farad_per_um2(models: Path = MODELS) -> float:
    # read the sg13_hv NMOS oxide thickness from the kit's model card
    if not models.is_file():
        raise AssertionError(f"{models} is missing")
    found = re.search(r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_nmos_toxo'", models.read_text())
    if not found:
        raise AssertionError(f"no sg13_hv NMOS toxo in {models}")
    return 3.9 * EPSILON_0 / float(found.group(1)) * 1e-12


def gate_area_um2(netlist: Path, net: str) -> float:
    # sum W x L of every MOS whose gate is on the net
    area = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "sg13_" not in line or words[2] != net:
            continue
        sizes = dict(re.findall(r"\b([wl])=([0-9.]+)u\b", line))
        if set(sizes) != {"w", "l"}:
            raise AssertionError(f"no w and l in {line}")
        area += float(sizes["w"]) * float(sizes["l"])
    return area


def test_hv_oxide_fails_without_the_model_card(tmp_path):
    garbled = tmp_path / "nokit_moshv_mod.lib"
    garbled.write_text("* no oxide here\n")
    for path in (tmp_path / "missing.lib", garbled):
        with pytest.raises(AssertionError):
            hv_oxide_farad_per_um2(path)


def test_bias_line_capacitance_matches_its_gate_area(tmp_path):
    if not BIAS_NETLIST.is_file():
        message = f"{BIAS_NETLIST} is missing; run make extract first"
        if os.environ.get("CI"):
            pytest.fail(message)
        pytest.skip(message)
    tt = next(corner for corner in characterise.spec_corners() if corner.name == "tt")
    print(f"running pin_cap_bp_bias.sp at tt on {BIAS_NETLIST}")
    figures = run_many([Job(characterise.DECKS / "pin_cap_bp_bias.sp", tt, BIAS_NETLIST,
                            expect={"en_pf": 1, "bias_pf": 1}, root=tmp_path)])[0]

    # compare with the oxide capacitance of the gates on the line
    # Inversion and poly depletion take a few percent off the oxide figure, and junctions add a little.
    area = gate_area_um2(BIAS_NETLIST, "bias")
    hand = area * hv_oxide_farad_per_um2() * 1e12
    measured = figures["bias_pf"][0]
    print(f"bias: {measured:.3f} pF by AC, {hand:.3f} pF from {area:.1f} um2 of gate")
    assert 0.8 <= measured / hand <= 1.1, f"bias {measured} pF against {hand} pF"


# Cells without layout

def test_missing_schematic_netlist_names_make_library(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no schematic netlist .*nokit.spice; run make library"):
        characterise.capacitances("bp_lvds_tx", tmp_path / "nokit.spice", characterise.spec_corners(), "schematic")


def test_characterise_without_cells_fails():
    print("running characterise with no cell named")
    with pytest.raises(SystemExit):
        characterise.main([])


def test_driver_deck_prints_every_signal_pin():
    deck = (characterise.DECKS / "pin_cap_bp_lvds_tx.sp").read_text()
    for pin in characterise.signal_pins(characterise.read_cell("bp_lvds_tx")):
        assert f'echo "{pin}_pf = ' in deck, f"the driver's deck prints no {pin}_pf"
