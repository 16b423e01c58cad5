# Bias current hand calculation

import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest
from conftest import extracted_netlist
from test_term_hand import resistor_ohm, rppd_constants, section

from bondpitch.bench import run as bench

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DC_DECK = ROOT / "benches" / "bias_dc.sp"

# The design: each shunt resistor is sixteen rppd segments of 1 x 13.15 um, the PTAT resistor two
# such segments, and the output mirror gives twice the current of side_b.
SEGMENT = (1.0, 13.15)
SHUNT_SEGMENTS = 16
PTAT_SEGMENTS = 2
MIRROR_RATIO = 2.0

# The hand figure leaves out channel-length modulation between the output diode at about 1.05 V
# and the unit gate at 1.2 V, and the rppd temperature terms between 25 and 27 C. 5 % holds those
# and still fails a factor of 2 in the resistors or the mirror.
TOLERANCE = 0.05

# bias_dc builds V_BG with a fixed shunt-to-PTAT ratio, whose error would pass straight into the
# hand figure, so the netlist's own ratio must match it far inside the 5 % band.
RATIO_TOLERANCE = 0.001

# Chains end only on these nets, and every other net of a chain must join exactly two segments.
CHAIN_ENDS = ("iovss", "side_a", "side_b", "emitter_b")


class NetlistError(AssertionError):
    pass


@dataclass(frozen=True)
class Segment:
    name: str
    ends: tuple[str, str]
    width: float
    length: float


@dataclass
class CoreResistors:
    shunt_a: list[Segment]
    shunt_b: list[Segment]
    ptat: list[Segment]
    dummies: int


# Netlist reading

def micrometres(value: str, where: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(u?)", value)
    if not match:
        raise NetlistError(f"{where}: {value!r} is not a length")
    number = float(match.group(1))
    return number if match.group(2) else number * 1e6


def device_lines(netlist: Path, cell: str = "bp_bias") -> list[str]:
    # take the cell's subcircuit, continuation lines joined
    if not netlist.is_file():
        raise NetlistError(f"the netlist {netlist} is missing")
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    starts = [number for number, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
    if len(starts) != 1:
        raise NetlistError(f"{netlist} holds {len(starts)} subcircuits {cell}, expected one")
    body = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            return body
        body.append(line)
    raise NetlistError(f"{netlist}: the subcircuit {cell} has no .ends")


def parameters(tokens: list[str], where: str) -> dict[str, str]:
    found = {}
    for token in tokens:
        name, equals, value = token.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"{where}: {token!r} is not a parameter")
        found[name.lower()] = value
    return found


def rppd_segments(netlist: Path) -> list[Segment]:
    segments = []
    for line in device_lines(netlist):
        tokens = line.split()
        if "rppd" not in (token.lower() for token in tokens):
            continue
        where = f"{netlist.name}: {line.strip()}"
        if len(tokens) < 5 or not tokens[0].lower().startswith("x") or tokens[4].lower() != "rppd":
            raise NetlistError(f"{where}: an rppd line wants name, two ends, body and model")
        found = parameters(tokens[5:], where)
        if "w" not in found or "l" not in found:
            raise NetlistError(f"{where}: the segment has no w or no l")
        if found.get("m", "1") != "1":
            raise NetlistError(f"{where}: m={found['m']} is not one segment")
        segments.append(Segment(tokens[0], (tokens[1], tokens[2]), micrometres(found["w"], where),
                                micrometres(found["l"], where)))
    return segments


# Chain walk

def walk(start: str, first: Segment, touching: dict[str, list[Segment]], where: str) -> tuple[list[Segment], str]:
    # follow segments from start until a chain end, refusing open, branching or looping chains
    chain = [first]
    node = first.ends[1] if first.ends[0] == start else first.ends[0]
    while node not in CHAIN_ENDS:
        joined = touching[node]
        if len(joined) != 2:
            raise NetlistError(f"{where}: the chain from {start} meets {len(joined)} segment(s) at {node}, "
                               "so it does not close")
        following = joined[1] if joined[0] is chain[-1] else joined[0]
        if following in chain:
            raise NetlistError(f"{where}: the chain from {start} loops at {node}")
        chain.append(following)
        node = following.ends[1] if following.ends[0] == node else following.ends[0]
    return chain, node


def chains_from(start: str, touching: dict[str, list[Segment]], where: str) -> list[tuple[list[Segment], str]]:
    return [walk(start, segment, touching, where) for segment in touching.get(start, [])]


def core_resistors(netlist: Path) -> CoreResistors:
    segments = rppd_segments(netlist)
    where = netlist.name

    # set the dummies apart
    dummies = [segment for segment in segments if segment.ends == ("iovss", "iovss")]
    live = [segment for segment in segments if segment.ends != ("iovss", "iovss")]
    touching: dict[str, list[Segment]] = {}
    for segment in live:
        for node in set(segment.ends):
            touching.setdefault(node, []).append(segment)

    # walk the shunt of side_a
    from_a = chains_from("side_a", touching, where)
    if [end for _, end in from_a] != ["iovss"]:
        raise NetlistError(f"{where}: side_a reaches {[end for _, end in from_a]} through rppd, expected one "
                           "chain to iovss")
    shunt_a = from_a[0][0]

    # walk the PTAT resistor from emitter_b, and the shunt and the PTAT resistor from side_b
    from_emitter = chains_from("emitter_b", touching, where)
    if [end for _, end in from_emitter] != ["side_b"]:
        raise NetlistError(f"{where}: emitter_b reaches {[end for _, end in from_emitter]} through rppd, "
                           "expected one chain to side_b")
    ptat = from_emitter[0][0]
    from_b = chains_from("side_b", touching, where)
    if sorted(end for _, end in from_b) != ["emitter_b", "iovss"]:
        raise NetlistError(f"{where}: side_b reaches {sorted(end for _, end in from_b)} through rppd, "
                           "expected one chain to emitter_b and one to iovss")
    shunt_b = next(chain for chain, end in from_b if end == "iovss")

    # refuse segments that no chain holds
    held = {id(segment) for segment in shunt_a + shunt_b + ptat}
    stray = [segment.name for segment in live if id(segment) not in held]
    if stray:
        raise NetlistError(f"{where}: the rppd segments {', '.join(stray)} belong to no chain and are no dummies")
    return CoreResistors(shunt_a, shunt_b, ptat, len(dummies))


# Hand figure

def chain_ohm(chain: list[Segment], constants: dict) -> float:
    return sum(resistor_ohm(segment.width, segment.length, constants) for segment in chain)


def hand_current_ua(vbg: float, shunt_ohm: float) -> float:
    return MIRROR_RATIO * vbg / shunt_ohm * 1e6


def agrees(simulated: float, hand: float) -> bool:
    return abs(simulated / hand - 1) <= TOLERANCE


def bench_ratio(deck: Path = DC_DECK) -> float:
    match = re.search(r"^let vbg = v\(xdut\.side_b\) \+ ([\d.]+) \* \(v\(xdut\.side_b\) - v\(xdut\.emitter_b\)\)$",
                      deck.read_text(), re.M)
    if not match:
        raise NetlistError(f"{deck.name} does not build vbg from side_b and emitter_b")
    return float(match.group(1))


def check_ratio(resistors: CoreResistors, constants: dict, ratio: float) -> None:
    shunt_a, shunt_b = chain_ohm(resistors.shunt_a, constants), chain_ohm(resistors.shunt_b, constants)
    if abs(shunt_a / shunt_b - 1) > RATIO_TOLERANCE:
        raise NetlistError(f"the shunts differ, {shunt_a:.1f} ohm on side_a and {shunt_b:.1f} ohm on side_b")
    read = shunt_b / chain_ohm(resistors.ptat, constants)
    if abs(read / ratio - 1) > RATIO_TOLERANCE:
        raise NetlistError(f"the shunt is {read:.4f} times the PTAT resistor, bias_dc builds V_BG with {ratio:g}")


def settled_against_hand(netlist: Path, folder: Path) -> tuple[float, float]:
    # run bias_dc at tt and 25 C, and work the hand figure from the resistors of the same netlist
    resistors = core_resistors(netlist)
    constants = rppd_constants()
    check_ratio(resistors, constants, bench_ratio())
    corner = bench.CORNERS["tt"]
    print(f"running bias_dc at tt, 25 C, iovdd 3.3 V on {netlist}")
    figures = bench.run(bench.Job(DC_DECK, corner, netlist, {"vddio": 3.3}, {"iref_ua": 1, "vbg_v": 1}, folder))
    simulated, vbg = figures["iref_ua"][0], figures["vbg_v"][0]
    shunt = chain_ohm(resistors.shunt_b, constants)
    hand = hand_current_ua(vbg, shunt)
    print(f"shunt {len(resistors.shunt_b)} segments, {shunt:.1f} ohm, vbg {vbg:.4f} V, "
          f"hand {hand:.2f} uA, bench {simulated:.2f} uA")
    return simulated, hand


def stated_design(resistors: CoreResistors) -> None:
    counts = (len(resistors.shunt_a), len(resistors.shunt_b), len(resistors.ptat))
    print(f"segments: side_a {counts[0]}, side_b {counts[1]}, PTAT {counts[2]}, dummies {resistors.dummies}")
    assert counts == (SHUNT_SEGMENTS, SHUNT_SEGMENTS, PTAT_SEGMENTS)
    # round to the nanometre, as a length written in metres reads back a hair off
    sizes = {(round(segment.width, 3), round(segment.length, 3))
             for segment in resistors.shunt_a + resistors.shunt_b + resistors.ptat}
    assert sizes == {SEGMENT}


# Formula and band

def test_hand_current_on_round_numbers():
    constants = {"sheet": 100.0, "head": 0.0, "width_offset": 0.0}
    chain = [Segment(f"r{index}", ("a", "b"), *SEGMENT) for index in range(SHUNT_SEGMENTS)]
    # 16 segments of 1315 ohm make 21.04 kohm, and 1.2 V gives 57.03 uA a side
    assert chain_ohm(chain, constants) == pytest.approx(21040)
    assert hand_current_ua(1.2, 21040) == pytest.approx(2 * 1.2 / 21040 * 1e6)


def test_agreement_band_edges_and_factor_of_two():
    assert agrees(100 * (1 + 0.99 * TOLERANCE), 100)
    assert agrees(100 * (1 - 0.99 * TOLERANCE), 100)
    assert not agrees(100 * (1 + 1.01 * TOLERANCE), 100)
    assert not agrees(100 * (1 - 1.01 * TOLERANCE), 100)
    assert not agrees(200, 100)
    assert not agrees(50, 100)


def test_bench_ratio_is_read_from_bias_dc():
    assert bench_ratio() == SHUNT_SEGMENTS / PTAT_SEGMENTS
    with pytest.raises(NetlistError, match="does not build vbg"):
        bench_ratio(CASES / "tiny_ok.sp")


# Chain walk on written cases

def test_chains_read_in_either_orientation():
    resistors = core_resistors(CASES / "bias_chains.spice")
    for name in ("shunt_a", "shunt_b", "ptat"):
        print(f"{name}: " + " ".join(segment.name for segment in getattr(resistors, name)))
    assert [segment.name for segment in resistors.shunt_a] == ["X7", "X2", "X9"]
    assert [segment.name for segment in resistors.shunt_b] == ["X3", "X11", "X5"]
    assert [segment.name for segment in resistors.ptat] == ["X4"]
    assert resistors.dummies == 2
    # the PTAT segment is 2 um wide and 5 um long, so a swapped w and l shows
    assert (resistors.ptat[0].width, resistors.ptat[0].length) == (2.0, 5.0)
    assert resistors.shunt_b[2].length == pytest.approx(13.15)


@pytest.mark.parametrize("case, words", [
    ("bias_chain_open.spice", "meets 1 segment\\(s\\) at net_b_2, so it does not close"),
    ("bias_chain_branch.spice", "meets 3 segment\\(s\\) at net_a_1"),
    ("bias_chain_ptat_to_iovss.spice", "emitter_b reaches \\[\\] through rppd"),
    ("bias_chain_stray.spice", "X20 belong to no chain"),
    ("bias_chain_other_cell.spice", "holds 0 subcircuits bp_bias"),
    ("bias_chain_no_ends.spice", "the subcircuit bp_bias has no .ends"),
    ("bias_chain_garbled.spice", "'13.15q' is not a length"),
    ("bias_chain_short_line.spice", "wants name, two ends, body and model"),
    ("bias_chain_no_length.spice", "has no w or no l"),
    ("bias_chain_parallel.spice", "m=2 is not one segment"),
])
def test_broken_chains_fail(case, words):
    with pytest.raises(NetlistError, match=words):
        core_resistors(CASES / case)


def test_missing_netlist_fails():
    with pytest.raises(NetlistError, match="nokit.spice is missing"):
        core_resistors(CASES / "nokit.spice")


def test_ratio_edges_and_sides():
    constants = {"sheet": 100.0, "head": 0.0, "width_offset": 0.0}
    resistors = core_resistors(CASES / "bias_chains.spice")
    # 3 segments of 1315 ohm against one of 250 ohm
    read = 3 * 1315 / 250
    check_ratio(resistors, constants, read * (1 + 0.99 * RATIO_TOLERANCE))
    with pytest.raises(NetlistError, match="times the PTAT resistor"):
        check_ratio(resistors, constants, read * (1 + 1.01 * RATIO_TOLERANCE))
    with pytest.raises(NetlistError, match="times the PTAT resistor"):
        check_ratio(resistors, constants, read * (1 - 1.01 * RATIO_TOLERANCE))
    with pytest.raises(NetlistError, match="times the PTAT resistor"):
        check_ratio(resistors, constants, read / 2)


@pytest.mark.parametrize("side", ["shunt_a", "shunt_b"])
@pytest.mark.parametrize("scale, passes", [(1 + 0.99 * RATIO_TOLERANCE, True), (1 + 1.01 * RATIO_TOLERANCE, False),
                                           (1 - 1.01 * RATIO_TOLERANCE, False)])
def test_unequal_shunts_fail_either_way(side, scale, passes):
    constants = {"sheet": 100.0, "head": 0.0, "width_offset": 0.0}
    resistors = core_resistors(CASES / "bias_chains.spice")
    stretched = [Segment(segment.name, segment.ends, segment.width, segment.length * scale)
                 for segment in getattr(resistors, side)]
    setattr(resistors, side, stretched)
    if passes:
        check_ratio(resistors, constants, 3 * 1315 / 250)
    else:
        with pytest.raises(NetlistError, match="the shunts differ"):
            check_ratio(resistors, constants, 3 * 1315 / 250)


# Schematic netlist

def test_schematic_holds_the_stated_design(bias_schematic):
    stated_design(core_resistors(bias_schematic))
    body = "\n".join(device_lines(bias_schematic))
    out = re.search(r"^xmirror_out \S+ gate iovdd iovdd sg13_hv_pmos w=([\d.]+)u", body, re.M)
    side = re.search(r"^xmirror_b \S+ gate iovdd iovdd sg13_hv_pmos w=([\d.]+)u", body, re.M)
    assert out and side
    assert float(out.group(1)) / float(side.group(1)) == MIRROR_RATIO


def test_settled_current_matches_vbg_over_r(bias_schematic, tmp_path):
    simulated, hand = settled_against_hand(bias_schematic, tmp_path)
    assert agrees(simulated, hand)


# Extracted netlist

def test_extracted_holds_the_stated_design(bias_extracted):
    resistors = core_resistors(bias_extracted)
    stated_design(resistors)
    # 17 rows of a dummy at each end
    assert resistors.dummies == 34


def test_extracted_current_matches_vbg_over_r(bias_extracted, tmp_path):
    simulated, hand = settled_against_hand(bias_extracted, tmp_path)
    assert agrees(simulated, hand)


def test_missing_extraction_fails_in_ci(tmp_path, monkeypatch):
    monkeypatch.setenv("CI", "true")
    with pytest.raises(pytest.fail.Exception, match="nokit.spice is missing; run make extract first"):
        extracted_netlist("nokit", tmp_path)
    monkeypatch.delenv("CI")
    with pytest.raises(pytest.skip.Exception, match="nokit.spice is missing"):
        extracted_netlist("nokit", tmp_path)


# Second hand figure of V_BG
# V_BG is V_BE of the one-unit side at its own diode current plus the shunt-to-PTAT ratio times
# the difference of the two sides' V_BE, which is n V_T ln(N I_a / I_b) and the base and emitter
# resistance drops. The two diode currents differ, because side_a's mirror is 6 / 5 of side_b's
# and each shunt takes V_BE / R_shunt of its side. The amplifier's own offset (side_a less side_b,
# from the bench) lowers side_a against side_b, and V_BG carries it ratio + 1 times.

# The figure leaves out the pnp's high-injection knee and the output diode's channel-length
# modulation against the unit gate. 2 % holds those and still fails a factor of 10 in the
# saturation current, and a factor of 2 in N, in the ratio or in the mirror.
VBG_TOLERANCE = 0.02
BOLTZMANN_OVER_Q = 8.617333262e-5
CELSIUS = 273.15
HBT_MODELS = "sg13g2_hbt_mod.lib"


@dataclass(frozen=True)
class PnpCard:
    saturation: float
    emission: float
    beta: float
    nominal_c: float
    xti: float
    gap: float
    xtb: float
    area_um2: float
    base_ohm: float
    emitter_ohm: float


def card_number(text: str, key: str, where: str, names: dict | None = None) -> float:
    # a card value, a number or a product of numbers and known parameters
    match = re.search(rf"^\+\s*{key}\s*=\s*'?([\w.+\-*]+?)'?\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NetlistError(f"{where} does not give {key}")
    value = 1.0
    for factor in match.group(1).split("*"):
        try:
            value *= float(factor)
        except ValueError:
            if not names or factor not in names:
                raise NetlistError(f"{where} scales {key} by {factor}, which neither the card nor the corner sets") from None
            value *= names[factor]
    return value


def pnp_card(models: Path, corner: str = "hbt_typ") -> PnpCard:
    # read pnpMPA from the kit's HBT models at the corner's scaling
    cards, corners = models / HBT_MODELS, models / "cornerHBT.lib"
    for path in (cards, corners):
        if not path.is_file():
            raise NetlistError(f"the kit has no {path}")
    scaling = section(corners.read_text(), corner)
    names = {name: float(value) for name, value in re.findall(r"^\s*\.param\s+(sgp_mpa_\w+)\s*=\s*([\d.eE+-]+)",
                                                                scaling, re.MULTILINE)}
    text = cards.read_text(encoding="latin-1")
    match = re.search(r"^\.subckt\s+pnpMPA\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError(f"{cards} has no pnpMPA subcircuit")
    body = match.group(1)

    # the card's own parameters on the .param line above it, past comment lines
    for above in reversed(text[:match.start()].rstrip().splitlines()):
        if above.lower().startswith(".param"):
            names.update({name: float(value) for name, value in re.findall(r"(\w+)\s*=\s*([\d.eE+-]+)", above)})
        if not above.startswith("*"):
            break

    # the device takes its area in um2 from a, and the model scales IS by it
    area = re.search(r"^\.param\s+a=([\d.]+)p\b.*?dev_a=a\*1e12", body, re.MULTILINE | re.DOTALL)
    if not area or not re.search(r"^Q\w*\s+c\s+b\s+e\s+pnpMPA_mod\s+area=dev_a\s*$", body, re.MULTILINE | re.I):
        raise NetlistError(f"{cards}: pnpMPA no longer scales its model by the emitter area a")
    where = f"{cards.name} pnpMPA"
    # The base current is far above irb (1 fA), so the base resistance sits at its floor rbm.
    if card_number(body, "irb", where) > 1e-9:
        raise NetlistError(f"{where}: irb is no longer far below a microampere base current")
    return PnpCard(card_number(body, "is", where, names), card_number(body, "nf", where),
                   card_number(body, "bf", where, names), card_number(body, "tnom", where),
                   card_number(body, "xti", where), card_number(body, "eg", where), card_number(body, "xtb", where),
                   float(area.group(1)), card_number(body, "rbm", where, names), card_number(body, "re", where, names))


def emitter_vbe(card: PnpCard, current: float, area_um2: float, temp_c: float) -> float:
    # V_BE of one device at an emitter current, with IS and BF moved from tnom as SPICE moves them
    temp, nominal = temp_c + CELSIUS, card.nominal_c + CELSIUS
    thermal = BOLTZMANN_OVER_Q * temp
    saturation = card.saturation * math.exp((temp / nominal - 1) * card.gap / thermal
                                            + card.xti * math.log(temp / nominal))
    beta = card.beta * (temp / nominal) ** card.xtb
    # base and collector are both on iovss, so the emitter carries IS e^(V/nVt) (1 + 1 / BF)
    junction = card.emission * thermal * math.log(current / (saturation * area_um2 * (1 + 1 / beta)) + 1)
    # SPICE divides both resistances by the area factor, the area in um2 here
    drops = (current / (1 + beta) * card.base_ohm + current * card.emitter_ohm) / area_um2
    return junction + drops


@dataclass(frozen=True)
class CoreSizes:
    mirror_a: float
    mirror_b: float
    mirror_out: float
    line: float
    units: float
    unit_area_um2: float


def instance_parameters(body: list[str], name: str, where: str) -> tuple[list[str], dict[str, str]]:
    lines = [line.split() for line in body if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise NetlistError(f"{where} holds {len(lines)} instances {name}, expected one")
    tokens = lines[0]
    nodes = [token for token in tokens[1:] if "=" not in token]
    return nodes, parameters([token for token in tokens[1:] if "=" in token], f"{where}: {name}")


def gate_area(found: dict[str, str], where: str) -> tuple[float, float]:
    # width times count, and length, of a MOS instance
    return (micrometres(found["w"], where) * float(found.get("m", "1")), micrometres(found["l"], where))


def core_sizes(netlist: Path, deck: Path = DC_DECK) -> CoreSizes:
    # mirror widths, the line diode against the bench's unit gate, and the pnp units of each side
    body = device_lines(netlist)
    where = netlist.name
    mirrors = {}
    for name in ("xmirror_a", "xmirror_b", "xmirror_out"):
        _, found = instance_parameters(body, name, where)
        mirrors[name] = gate_area(found, f"{where}: {name}")
    if len({length for _, length in mirrors.values()}) != 1:
        raise NetlistError(f"{where}: the mirror devices differ in length, so their widths are no ratio")
    _, line = instance_parameters(body, "xline", where)
    _, unit = instance_parameters(device_lines_of(deck), "xunit", deck.name)
    line_width, line_length = gate_area(line, f"{where}: xline")
    unit_width, unit_length = gate_area(unit, f"{deck.name}: xunit")

    # both pnps are units of one emitter size, the default of the kit's card unless a says otherwise
    pnps = {}
    for name in ("xq_a", "xq_b"):
        nodes, found = instance_parameters(body, name, where)
        if nodes[-1].lower() != "pnpmpa":
            raise NetlistError(f"{where}: {name} is {nodes[-1]}, not pnpMPA")
        pnps[name] = (float(found.get("m", "1")), found.get("a"))
    if pnps["xq_a"][1] != pnps["xq_b"][1]:
        raise NetlistError(f"{where}: xq_a and xq_b take different emitter areas")
    if pnps["xq_a"][0] != 1:
        raise NetlistError(f"{where}: xq_a is {pnps['xq_a'][0]:g} units, the figure wants one")
    area = pnps["xq_a"][1]
    return CoreSizes(mirrors["xmirror_a"][0], mirrors["xmirror_b"][0], mirrors["xmirror_out"][0],
                     line_width / line_length / (unit_width / unit_length), pnps["xq_b"][0],
                     micrometres(area, where) * 1e6 if area else 0.0)


def device_lines_of(deck: Path) -> list[str]:
    # the bench's own element lines, outside its control block
    lines, inside = [], False
    for line in deck.read_text().splitlines()[1:]:
        word = line.strip().lower()
        inside = (inside or word.startswith(".control")) and not word.startswith(".endc")
        if not inside and not word.startswith(".endc"):
            lines.append(line)
    return lines


def vbg_hand(card: PnpCard, sizes: CoreSizes, iref_ua: float, offset_mv: float, ratio: float, shunt_ohm: float,
             temp_c: float = 25.0) -> tuple[float, dict]:
    area = sizes.unit_area_um2 or card.area_um2
    output = iref_ua * 1e-6 * sizes.line
    side_a, side_b = output * sizes.mirror_a / sizes.mirror_out, output * sizes.mirror_b / sizes.mirror_out
    offset = offset_mv * 1e-3

    # settle V_BE of q_a against the shunt currents
    vbe = 0.7
    for _ in range(200):
        diode_a, diode_b = side_a - vbe / shunt_ohm, side_b - (vbe - offset) / shunt_ohm
        if diode_a <= 0 or diode_b <= 0:
            raise NetlistError(f"the shunts take all of a side's current at V_BE {vbe:.3f} V")
        settled = emitter_vbe(card, diode_a, area, temp_c)
        if abs(settled - vbe) < 1e-9:
            break
        vbe = settled
    else:
        raise NetlistError("V_BE did not settle against the shunt current")

    # q_b shares its current among N units
    difference = vbe - emitter_vbe(card, diode_b / sizes.units, area, temp_c)
    thermal = BOLTZMANN_OVER_Q * (temp_c + CELSIUS)
    details = {"vbe_v": vbe, "delta_vbe_mv": difference * 1e3, "diode_a_ua": diode_a * 1e6,
               "diode_b_ua": diode_b * 1e6, "plain_v": vbe + ratio * thermal * math.log(sizes.units)}
    return vbe + ratio * difference - (ratio + 1) * offset, details


def vbg_agrees(simulated: float, hand: float) -> bool:
    return abs(simulated / hand - 1) <= VBG_TOLERANCE


def vbg_against_hand(netlist: Path, folder: Path) -> tuple[float, float]:
    resistors = core_resistors(netlist)
    constants = rppd_constants()
    ratio = bench_ratio()
    check_ratio(resistors, constants, ratio)
    card = pnp_card(bench.kit_root() / "libs.tech/ngspice/models")
    sizes = core_sizes(netlist)
    print(f"running bias_dc at tt, 25 C, iovdd 3.3 V on {netlist}")
    figures = bench.run(bench.Job(DC_DECK, bench.CORNERS["tt"], netlist, {"vddio": 3.3},
                                  {"iref_ua": 1, "vbg_v": 1, "offset_mv": 1}, folder))
    hand, details = vbg_hand(card, sizes, figures["iref_ua"][0], figures["offset_mv"][0], ratio,
                             chain_ohm(resistors.shunt_b, constants))
    print(f"pnp IS {card.saturation:.4g} A a um2 at {card.nominal_c:g} C, n {card.emission}, unit "
          f"{sizes.unit_area_um2 or card.area_um2:g} um2, N {sizes.units:g}, ratio {ratio:g}")
    print(", ".join(f"{key} {value:.4f}" for key, value in details.items()))
    print(f"hand V_BG {hand:.4f} V, bench {figures['vbg_v'][0]:.4f} V")
    return figures["vbg_v"][0], hand


def test_vbg_hand_on_round_numbers():
    # IS of 1e-18 A a um2 at 25 C, no temperature move, BF so large that the emitter is the collector
    card = PnpCard(1e-18, 1.0, 1e12, 25.0, 0.0, 1.17, 0.0, 2.0, 0.0, 0.0)
    sizes = CoreSizes(1.0, 1.0, 2.0, 1.0, 8.0, 0.0)
    thermal = BOLTZMANN_OVER_Q * (25 + CELSIUS)
    # 20 uA a side, 1e12 ohm shunts that take nothing
    vbg, details = vbg_hand(card, sizes, 40.0, 0.0, 8.0, 1e12)
    assert details["vbe_v"] == pytest.approx(thermal * math.log(20e-6 / 2e-18), rel=1e-6)
    assert vbg == pytest.approx(details["vbe_v"] + 8 * thermal * math.log(8), rel=1e-6)
    # an offset of -1 mV raises V_BG by nine times 1 mV
    assert vbg_hand(card, sizes, 40.0, -1.0, 8.0, 1e12)[0] == pytest.approx(vbg + 9e-3, rel=1e-6)
    # 100 ohm of emitter resistance a um2 adds 1 mV at 20 uA on 2 um2 to side_a, and an eighth of it to side_b
    resistive = PnpCard(1e-18, 1.0, 1e12, 25.0, 0.0, 1.17, 0.0, 2.0, 0.0, 100.0)
    assert vbg_hand(resistive, sizes, 40.0, 0.0, 8.0, 1e12)[0] == pytest.approx(vbg + 1e-3 + 8 * 0.875e-3, rel=1e-6)


def test_vbg_band_edges_both_ways():
    hand = 1.3
    assert vbg_agrees(hand * (1 + 0.99 * VBG_TOLERANCE), hand)
    assert vbg_agrees(hand * (1 - 0.99 * VBG_TOLERANCE), hand)
    assert not vbg_agrees(hand * (1 + 1.01 * VBG_TOLERANCE), hand)
    assert not vbg_agrees(hand * (1 - 1.01 * VBG_TOLERANCE), hand)


def test_pnp_card_from_the_kit():
    card = pnp_card(bench.kit_root() / "libs.tech/ngspice/models")
    print(card)
    assert card.saturation == pytest.approx(1.66e-19) and card.area_um2 == 2.0 and card.nominal_c == 27
    # rbm is 0.9 rb0, with rb0 = 700 ohm on the card's .param line
    assert card.base_ohm == pytest.approx(630) and card.emitter_ohm == pytest.approx(20)


def test_missing_pnp_card_fails(tmp_path):
    with pytest.raises(NetlistError, match="the kit has no"):
        pnp_card(tmp_path)
    models = bench.kit_root() / "libs.tech/ngspice/models"
    (tmp_path / "cornerHBT.lib").write_text((models / "cornerHBT.lib").read_text())
    (tmp_path / HBT_MODELS).write_text((CASES / "hbt_no_pnp.lib").read_text())
    with pytest.raises(NetlistError, match="has no pnpMPA subcircuit"):
        pnp_card(tmp_path)


def test_vbg_matches_the_pnp_card(bias_schematic, tmp_path):
    simulated, hand = vbg_against_hand(bias_schematic, tmp_path)
    assert vbg_agrees(simulated, hand)
