# bp_term with its supplies off, the pads driven by a powered partner

from pathlib import Path

from bondpitch.bench.run import Job, corner_of, run
from conftest import extracted_netlist, planted_netlist

CASES = Path(__file__).parent / "cases"
# the pad current limit of the standby rows
LIMIT_UA = 1.0


def pad_currents(netlist: Path, corner: str, folder: Path) -> list[float]:
    job = Job(CASES / "term_unpowered.sp", corner_of(corner), netlist, expect={"pad_ua": 20}, root=folder)
    return run(job)["pad_ua"]


def gates_on_en_hb(schematic: Path, folder: Path) -> Path:
    # Deliberate test bug, on a copy of the netlist: the gates of the two PMOS hang on en_hb, which sits at
    # iovdd, and so at 0 V with iovdd off, as before the gate drive pgate was added.
    return planted_netlist(schematic, folder, "bp_term_gates_on_en_hb.spice", r"^(xgate_p_[pn] \S+ )pgate( )",
                           r"\1en_hb\2", 2, "the bp_term schematic has no two PMOS gates on pgate")


def test_unpowered_term_leaves_the_pair_alone(tmp_path):
    currents = pad_currents(extracted_netlist("bp_term"), "tt", tmp_path)
    print(f"greatest pad current {max(currents):.3g} uA over {len(currents)} readings")
    assert max(currents) < LIMIT_UA


def test_gates_on_en_hb_conduct_unpowered(term_schematic, tmp_path):
    currents = pad_currents(gates_on_en_hb(term_schematic, tmp_path), "tt", tmp_path)
    print(f"planted copy: greatest pad current {max(currents):.3g} uA")
    assert max(currents) > 100 * LIMIT_UA
