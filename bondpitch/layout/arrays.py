# Abutment arrays

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

SUPPLIES = ("iovdd", "iovss", "vdd", "vss")
PAD = "sg13g2_IOPadIn"
FILLER = "sg13g2_Filler200"
KIT_STEMS = {PAD: "iopad", FILLER: "filler"}


class ArrayError(ValueError):
    pass


@dataclass(frozen=True)
class Slot:
    cell: str
    mirrored: bool
    tag: str
    width: int
    kit: bool = False


def row_pattern(cells: list[str]) -> list[tuple[str, bool]]:
    # put each cell flipped, plain, plain, flipped, so that it meets itself left to left, right to left, right to right
    # The flipped ends put each cell's left side against the next cell's right side, and one more flipped copy of the
    # first cell closes the ring, so that both sides of every cell meet another cell.
    pattern = []
    for cell in cells:
        pattern += [(cell, True), (cell, False), (cell, False), (cell, True)]
    if len(cells) > 1:
        pattern.append((cells[0], True))
    return pattern


def kit_row_pattern(cells: list[str]) -> list[tuple[str, bool]]:
    # place each cell between two pad cells, then flipped against two fillers on either side of them
    # The plain copy turns the left side to the pad cell's right strip and the right side to its left strip, and the
    # two flipped copies turn the right side to the right strip and the left side to the left strip, with a filler
    # on their other sides. The filler's two sides are mirror images, so one filler junction a side serves for both.
    # Two of our cells are never put across a single Filler200, because their bias tracks would be 1 µm apart, so
    # the fillers between the flipped copies come in a pair.
    pattern = [(PAD, False)]
    for cell in cells:
        pattern += [(cell, False), (PAD, False), (cell, True), (FILLER, False), (FILLER, False), (cell, True),
                    (PAD, False)]
    return pattern


def stem(cell: str) -> str:
    return KIT_STEMS.get(cell, cell.removeprefix("bp_"))


def tagged(array: str, pattern: list[tuple[str, bool]], widths: dict[str, int]) -> list[Slot]:
    # tag each slot with its cell's stem and count, so that ports read term1_padp and iopad2_pad
    counts: dict[str, int] = {}
    slots = []
    for cell, flipped in pattern:
        if cell not in widths:
            raise ArrayError(f"{array}: no width for {cell}")
        counts[cell] = counts.get(cell, 0) + 1
        slots.append(Slot(cell, flipped, f"{stem(cell)}{counts[cell]}", widths[cell], kit=cell in KIT_STEMS))

    # refuse a cell whose stem takes another cell's tags
    tags = [slot.tag for slot in slots]
    for tag in tags:
        if tags.count(tag) > 1:
            raise ArrayError(f"{array}: tag {tag!r} is given to {tags.count(tag)} slots")
    return slots


def array_ports(array: str, slots: list[Slot], cell_ports: dict[str, list[str]], shared: tuple[str, ...]) -> list[str]:
    ports = list(shared)
    for slot in slots:
        if slot.cell not in cell_ports:
            raise ArrayError(f"{array}: no port list for {slot.cell}")
        ports += [f"{slot.tag}_{port}" for port in cell_ports[slot.cell] if port not in shared and port not in SUPPLIES]
    return ports


def check_labels(array: str, labelled: list[str], ports: list[str]) -> None:
    # every port of the netlist needs its label in the layout, and every label a port
    missing = sorted(set(ports) - set(labelled))
    extra = sorted(set(labelled) - set(ports))
    if missing or extra:
        raise ArrayError(f"{array}: the labels of the layout differ from the cells' pins "
                         f"(unlabelled {missing}, not a pin {extra})")


def kit_io_spice(kit_cdl: Path, out: Path) -> Path:
    # rewrite the kit's rppd elements as the three-terminal rppd device that the extraction gives
    # The kit CDL writes them as ideal R elements with a model comment, which LVS can't match.
    if not kit_cdl.is_file():
        raise ArrayError(f"kit CDL not found: {kit_cdl}")
    pattern = re.compile(r"^(R\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\$SUB=(\S+)\s+\$\[res_(\w+)\]\s+(.*)$",
                         re.IGNORECASE)
    lines = []
    for line in kit_cdl.read_text().splitlines():
        match = pattern.match(line)
        if match:
            name, first, second, substrate, model, rest = match.groups()
            params = " ".join(p for p in rest.split() if p.split("=")[0] in ("w", "l", "m", "b"))
            lines.append(f"X{name} {first} {second} {substrate} {model} {params}")
        elif line[:1] in ("R", "r") and "$[" in line:
            raise ArrayError(f"unparsed resistor line in {kit_cdl}: {line}")
        else:
            lines.append(line)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {kit_cdl.name} with rppd as subcircuits, written by bondpitch.layout.arrays\n"
                   + "\n".join(lines) + "\n")
    return out


def cell_labels(layout: db.Layout, cell: db.Cell) -> list[tuple[int, db.Text]]:
    labels = []
    for layer in layout.layer_indexes():
        for shape in cell.shapes(layer).each(db.Shapes.STexts):
            labels.append((layer, shape.text))
    return labels


def build_array(name: str, slots: list[Slot], our_gds: dict[str, Path], kit_gds: Path,
                kit_labels: dict[str, list[tuple[str, tuple[int, int], float, float]]], out: Path,
                shared: tuple[str, ...] = SUPPLIES) -> list[str]:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    cells: dict[str, db.Cell] = {}

    # read every cell once
    sources = {}
    for slot in slots:
        if slot.cell in cells:
            continue
        source = db.Layout()
        path = kit_gds if slot.kit else our_gds[slot.cell]
        if not path.is_file():
            raise ArrayError(f"layout not found: {path}")
        source.read(str(path))
        if not source.has_cell(slot.cell):
            raise ArrayError(f"{path} has no cell {slot.cell}")
        sources[slot.cell] = source
        target = layout.create_cell(slot.cell)
        target.copy_tree(source.cell(slot.cell))
        cells[slot.cell] = target

    # place left to right
    ports = list(shared)
    x = 0
    labelled: set[str] = set()
    for slot in slots:
        cell = cells[slot.cell]
        trans = db.Trans(db.Trans.M90, x + slot.width, 0) if slot.mirrored else db.Trans(x, 0)
        top.insert(db.CellInstArray(cell.cell_index(), trans))

        # label the instance's own ports
        if slot.kit:
            for net, layer, lx, ly in kit_labels.get(slot.cell, []):
                index = layout.layer(*layer)
                top.shapes(index).insert(db.Text(f"{slot.tag}_{net}", db.Trans(x + round(lx * 1000), round(ly * 1000))))
                ports.append(f"{slot.tag}_{net}")
        else:
            fresh = set()
            for layer, text in cell_labels(layout, cell):
                moved = text.transformed(trans)
                if text.string in shared:
                    # the rails join by abutment, so label each on the first cell that has it
                    if text.string not in labelled:
                        top.shapes(layer).insert(moved)
                        fresh.add(text.string)
                    continue
                top.shapes(layer).insert(db.Text(f"{slot.tag}_{text.string}", moved.trans))
                if f"{slot.tag}_{text.string}" not in ports:
                    ports.append(f"{slot.tag}_{text.string}")
            labelled |= fresh
        x += slot.width

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return ports


def array_netlist(name: str, ports: list[str], slots: list[Slot], cell_ports: dict[str, list[str]],
                  shared: tuple[str, ...], includes: list[Path]) -> str:
    lines = [f"* {name}, written by bondpitch.layout.arrays"]
    lines += [f".include {path}" for path in includes]
    lines.append(f".subckt {name} {' '.join(ports)}")
    for slot in slots:
        if slot.cell not in cell_ports:
            raise ArrayError(f"no port list for {slot.cell}")
        nets = []
        for port in cell_ports[slot.cell]:
            if port in shared or port in SUPPLIES:
                nets.append(port)
            else:
                nets.append(f"{slot.tag}_{port}")
        lines.append(f"x{slot.tag} {' '.join(nets)} {slot.cell}")
    lines += [".ends", ""]
    return "\n".join(lines)
