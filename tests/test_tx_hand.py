# Driver hand calculations

import re
from pathlib import Path

import pytest

from bondpitch.bench import run as bench
from bondpitch.bench.cmloop import fixture
from test_term_hand import resistor_ohm, rppd_constants

ROOT = Path(__file__).resolve().parents[1]

# Both hand figures leave out channel-length modulation of the mirrors and the sense switches' on-resistance
# (0.33 kohm with the rppd terms left out, against 20.8 kohm of sense resistors). A 5 % band holds those and
# still fails a factor of 2.
TOLERANCE = 0.05
LOAD_OHM = 100.0


def agrees(simulated: float, hand: float) -> bool:
    return abs(simulated / hand - 1) <= TOLERANCE


def cell_line(netlist: Path, name: str) -> str:
    text = netlist.read_text()
    body = text[text.index(".subckt bp_lvds_tx ") :]
    found = [line for line in body.splitlines() if line.split(" ", 1)[0] == name]
    assert len(found) == 1, f"bp_lvds_tx should hold one {name}"
    return found[0]


def width_um(line: str) -> float:
    return float(re.search(r"\bw=([\d.]+)u\b", line).group(1))


def chain(netlist: Path, name: str) -> list[str]:
    text = netlist.read_text()
    body = text[text.index(".subckt bp_lvds_tx ") :]
    return [line for line in body.splitlines() if re.match(rf"xr_{name}_\d+ ", line)]


@pytest.fixture(scope="module")
def tx_run(tx_schematic, bias_schematic, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tx_hand")
    netlist = folder / "fixture.spice"
    netlist.write_text(fixture(tx_schematic, bias_schematic))
    corner = bench.CORNERS["tt"]
    print("running tx_dc and bias_dc at tt")
    driver, unit = bench.run_many([
        bench.Job(ROOT / "benches/tx_dc.sp", corner, netlist, {}, {"tail_ma": 2, "vod_mv": 2}, folder),
        bench.Job(ROOT / "benches/bias_dc.sp", corner, bias_schematic, {}, {"iref_ua": 1}, folder),
    ], 2)
    return driver, unit["iref_ua"][0]


def test_band_edges_and_factor_of_two():
    assert agrees(100 * (1 + 0.99 * TOLERANCE), 100)
    assert agrees(100 * (1 - 0.99 * TOLERANCE), 100)
    assert not agrees(100 * (1 + 1.01 * TOLERANCE), 100)
    assert not agrees(100 * (1 - 1.01 * TOLERANCE), 100)
    assert not agrees(200, 100)
    assert not agrees(50, 100)


def test_missing_device_fails(tx_schematic):
    with pytest.raises(AssertionError, match="one xnokit_main"):
        cell_line(tx_schematic, "xnokit_main")


def test_tail_matches_unit_current_times_mirror_ratio(tx_schematic, tx_run):
    driver, unit_ua = tx_run
    ratio = width_um(cell_line(tx_schematic, "xtop_main")) / width_um(cell_line(tx_schematic, "xdiode_main"))
    hand = unit_ua * ratio / 1e3
    for tail in driver["tail_ma"]:
        print(f"tail: hand {hand:.4f} mA (unit {unit_ua:.3f} uA times {ratio:g}), bench {tail:.4f} mA")
        assert agrees(tail, hand)


def test_vod_matches_tail_times_load_and_sense(tx_schematic, tx_run):
    driver, _ = tx_run
    constants = rppd_constants()
    segments = chain(tx_schematic, "sense_p") + chain(tx_schematic, "sense_n")
    assert len(segments) == 6, "the sense resistors should be three segments a side"
    sizes = [re.search(r"\bw=([\d.]+)u l=([\d.]+)u m=1\b", line).groups() for line in segments]
    sense = sum(resistor_ohm(float(width), float(length), constants) for width, length in sizes)
    parallel = LOAD_OHM * sense / (LOAD_OHM + sense)
    for tail, vod in zip(driver["tail_ma"], driver["vod_mv"]):
        hand = tail * parallel
        print(f"vod: hand {hand:.2f} mV (tail {tail:.4f} mA into {parallel:.3f} ohm, sense {sense:.0f} ohm), "
              f"bench {vod:.2f} mV")
        assert agrees(vod, hand)


def test_upper_switch_carries_the_largest_tail_at_ss(tx_schematic, tmp_path):
    # the upper switch alone, as the schematic sizes it, at the high pad's bias of finding 24
    line = cell_line(tx_schematic, "xupper_p")
    device = " ".join(line.split()[5:])
    switch = tmp_path / "switch.spice"
    switch.write_text(f".subckt upper_switch d g s b\nxupper d g s b {device}\n.ends\n")
    print(f"running the upper switch ({device}) at ss 125 C")
    run = bench.run(bench.Job(ROOT / "tests/cases/tx_upper_switch.sp", bench.CORNERS["ss"], switch, {},
                              {"on_ma": 1}, tmp_path))
    print(f"upper switch: {run['on_ma'][0]:.3f} mA against the 4.54 mA of tx_tail's maximum")
    assert run["on_ma"][0] >= 4.54
