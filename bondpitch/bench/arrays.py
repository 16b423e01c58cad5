# Array benches

from bondpitch.layout.arrays import SUPPLIES, Slot

GENERATOR = "bondpitch.bench.arrays"
UNIT = "sg13_hv_nmos w=10u l=2u ng=2 m=1"
PAD_VOLTS = (1.25, 1.15)
CONSUMER_BIAS = 0.9

# Without the shunt, the operating point with every enable low failed gmin and source stepping and fell back to a
# transient, whose line currents are not settled.
SHUNT = ["", "* Shunt every node to ground through 1 Tohm, which adds 1.2 pA to a unit drain current",
         ".option rshunt=1e12"]

# Use KLU, because every figure of both benches agreed with the default solver's at tt and ss.
SOLVER = ["", "* KLU solver", ".option klu"]

# what each cell of the library shows in an array bench
READINGS = {"bp_term": "termination", "bp_bias": "bias"}

# bandgap voltage of a bias core from two of its inner nets
# The PTAT resistor is one eighth of the shunt, so V_BG = V_b + 8 (V_b - V_e).
BANDGAP = {"bp_bias": "v({0}.side_b) + 8 * (v({0}.side_b) - v({0}.emitter_b))"}


class DeckError(ValueError):
    pass


def reading(array: str, slot: Slot) -> str:
    if slot.cell not in READINGS:
        raise DeckError(f"{array}: the bench has no reading for {slot.cell}; add one to {GENERATOR}")
    return READINGS[slot.cell]


def instance(array: str, ports: list[str]) -> list[str]:
    return [f"xdut {' '.join(ports)} {array}"]


def supplies() -> list[str]:
    return ["* Supplies", "vio iovdd 0 {vddio}", "vcore vdd 0 {vdd}", "vioss iovss 0 0", "vcoress vss 0 0"]


def own_ports(slot: Slot, cell_ports: dict[str, list[str]], shared: tuple[str, ...]) -> list[str]:
    return [port for port in cell_ports[slot.cell] if port not in shared and port not in SUPPLIES]


def drives(array: str, slots: list[Slot], cell_ports: dict[str, list[str]], shared: tuple[str, ...]) -> list[str]:
    # give every own port of every slot a source or a load, and refuse a port that the bench does not know
    enables, pads, kit_pads, consumers, units = [], [], [], [], []
    for slot in slots:
        for port in own_ports(slot, cell_ports, shared):
            net = f"{slot.tag}_{port}"
            if slot.kit and port == "pad":
                kit_pads.append(f"vpad_{slot.tag} {net} 0 0")
            elif slot.kit and port == "p2c":
                continue
            elif slot.kit:
                raise DeckError(f"{array}: the bench does not know port {port} of {slot.cell}")
            elif port == "en":
                enables.append(f"ven_{slot.tag} {net} 0 {{vdd}}")
            elif port in ("padp", "padn") and reading(array, slot) == "termination":
                volts = PAD_VOLTS[port == "padn"]
                pads.append(f"v{port[-1]}_{slot.tag} {net} 0 {volts}")
            elif port == "bias" and reading(array, slot) == "bias":
                units += [f"xunit_{slot.tag} drain_{slot.tag} {net} iovss iovss {UNIT}",
                          f"vdrain_{slot.tag} drain_{slot.tag} 0 1.2"]
            elif port == "bias":
                consumers.append(f"vbias_{slot.tag} {net} 0 {CONSUMER_BIAS}")
            else:
                raise DeckError(f"{array}: the bench does not know port {port} of {slot.cell}")

    lines = ["", "* Every enable high"] + enables
    if kit_pads:
        lines += ["", "* Kit pads held low"] + kit_pads
    if consumers:
        lines += ["", "* Each consumer's own bias port at the line's voltage"] + consumers
    if pads:
        lines += ["", "* Termination pads at 1.2 V common mode, 0.1 V apart"] + pads
    if units:
        lines += ["", "* One consumer's unit gate on each bias cell's own line, drain held at 1.2 V"] + units
    return lines


def terminations(slots: list[Slot]) -> list[str]:
    lines = []
    for slot in slots:
        if not slot.kit and READINGS[slot.cell] == "termination":
            lines += [f"let r_{slot.tag} = 0.1 / abs(i(vp_{slot.tag}))", f'echo "r_ohm = $&r_{slot.tag}"']
    return ["", "* Termination of each cell between its pads"] + lines if lines else []


def all_off(slots: list[Slot], cell_ports: dict[str, list[str]], shared: tuple[str, ...]) -> list[str]:
    lines = ["", "* Every enable low, where each line must fall to iovss"]
    lines += [f"alter ven_{slot.tag} dc = 0" for slot in slots if "en" in own_ports(slot, cell_ports, shared)]
    return lines + ["op"]


def row_deck(array: str, slots: list[Slot], ports: list[str], cell_ports: dict[str, list[str]]) -> list[str]:
    shared = tuple(port for port in ports if port in SUPPLIES or port == "bias")
    sources = [slot for slot in slots if reading(array, slot) == "bias"]
    if not sources:
        raise DeckError(f"{array} holds no bias cell, so its line has no source")
    lines = [f"{array} figures of every cell on one shared bias line"]
    lines += [f"* Written by {GENERATOR} from cells/library.toml; do not edit, run make decks"]
    lines += instance(array, ports) + [""] + supplies() + drives(array, slots, cell_ports, shared)

    # one unit gate on the line and a lone reference of each kind of bias cell
    lines += ["", "* One consumer's unit gate on the shared line, drain held at 1.2 V",
              f"xunit drain bias iovss iovss {UNIT}", "vdrain drain 0 1.2"]
    kinds = list(dict.fromkeys(slot.cell for slot in sources))
    lines += ["", "* A lone bias cell with its own unit gate, as the reference of every core of its kind"]
    for kind in kinds:
        name = kind.removeprefix("bp_")
        nets = {"en": "vdd", "bias": f"ref_{name}"}
        lines.append(f"xref_{name} {' '.join(nets.get(port, port) for port in cell_ports[kind])} {kind}")
        lines += [f"xrefunit_{name} refdrain_{name} ref_{name} iovss iovss {UNIT}",
                  f"vrefdrain_{name} refdrain_{name} 0 1.2"]

    lines += SHUNT + SOLVER

    lines += ["", ".control", "op", "let iref_ua = -i(vdrain) * 1e6", 'echo "iref_ua = $&iref_ua"']
    lines += ["", "* Bandgap voltage of each core over its lone reference, near 0 for a core that does not run"]
    for kind in kinds:
        name = kind.removeprefix("bp_")
        lines.append(f"let vref_{name} = {BANDGAP[kind].format(f'xref_{name}')}")
    for slot in sources:
        name = slot.cell.removeprefix("bp_")
        lines += [f"let core_{slot.tag} = ({BANDGAP[slot.cell].format(f'xdut.x{slot.tag}')}) / vref_{name}",
                  f'echo "core_ratio = $&core_{slot.tag}"']
    lines += terminations(slots) + all_off(slots, cell_ports, shared)
    lines += ["let off_ua = abs(i(vdrain)) * 1e6", "let line_mv = v(bias) * 1e3",
              'echo "off_ua = $&off_ua"', 'echo "line_mv = $&line_mv"']
    return lines + [".endc", ".end"]


def kit_row_deck(array: str, slots: list[Slot], ports: list[str], cell_ports: dict[str, list[str]]) -> list[str]:
    shared = tuple(port for port in ports if port in SUPPLIES)
    sources = [slot for slot in slots if not slot.kit and reading(array, slot) == "bias"]
    lines = [f"{array} figures of every cell beside the kit pad cells and fillers, each on its own bias port"]
    lines += [f"* Written by {GENERATOR} from cells/library.toml; do not edit, run make decks"]
    lines += instance(array, ports) + [""] + supplies() + drives(array, slots, cell_ports, shared) + SHUNT + SOLVER

    lines += ["", ".control", "op"]
    if sources:
        lines += ["", "* Unit current on each bias cell's own line"]
    for slot in sources:
        lines += [f"let iref_{slot.tag} = -i(vdrain_{slot.tag}) * 1e6", f'echo "iref_ua = $&iref_{slot.tag}"']
    lines += terminations(slots) + all_off(slots, cell_ports, shared)
    for slot in sources:
        lines += [f"let off_{slot.tag} = abs(i(vdrain_{slot.tag})) * 1e6",
                  f"let line_{slot.tag} = v({slot.tag}_bias) * 1e3",
                  f'echo "off_ua = $&off_{slot.tag}"', f'echo "line_mv = $&line_{slot.tag}"']
    return lines + [".endc", ".end"]


def array_deck(pattern: str, array: str, slots: list[Slot], ports: list[str],
               cell_ports: dict[str, list[str]]) -> str:
    writers = {"row": row_deck, "kit_row": kit_row_deck}
    if pattern not in writers:
        raise DeckError(f"{array}: no bench is written for the pattern {pattern!r}")
    return "\n".join(writers[pattern](array, slots, ports, cell_ports)) + "\n"
