# Cell builder

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bondpitch.kit.frame import load_frame, macro_width
from bondpitch.kit.kit import kit_root
from bondpitch.kit.layers import load_layers
from bondpitch.kit.rules import load_rules
from bondpitch.bench.arrays import GENERATOR as DECK_GENERATOR
from bondpitch.bench.arrays import DeckError, array_deck
from bondpitch.layout.arrays import (SUPPLIES, ArrayError, Slot, array_netlist, array_ports, build_array,
                                     check_labels, kit_io_spice, kit_row_pattern, row_pattern, tagged)
from bondpitch.layout.compact import compact
from bondpitch.layout.frame import draw_frame, frame_anchors
from bondpitch.layout.geometry import Box, Drawing, Pin, Shape
from bondpitch.layout.placed import Band, Channel, PlacedBlock, Terminal
from bondpitch.layout.route import route
from bondpitch.layout.write import write_gds
from bondpitch.stick.parser import parse_stick
from bondpitch.views.lef import write_lef
from bondpitch.views.verilog import model_text, write_model

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
GENERATOR = "bondpitch.build"
ROUTED_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
LIBRARY = "cells/library.toml"
LIBRARY_KEYS = {"cells", "row", "kit_row"}
ARRAY_KEYS = {"name", "deck"}
PATTERNS = ("row", "kit_row")
CELL_NAME = re.compile(r"bp_[a-z]+(_[a-z]+)*")
DECK_PATH = re.compile(r"benches/[a-z][a-z_]*\.sp")

# kit cells that an array can hold, with their ports in the order of the kit CDL
KIT_PORTS = {"sg13g2_IOPadIn": ["iovdd", "iovss", "p2c", "pad", "vdd", "vss"],
             "sg13g2_Filler200": ["iovdd", "iovss", "vdd", "vss"]}


class BuildError(RuntimeError):
    pass


@dataclass(frozen=True)
class ArrayPlan:
    pattern: str
    name: str
    deck: str


@dataclass(frozen=True)
class Library:
    cells: list[str]
    plans: dict[str, ArrayPlan]


def read_cell(name: str) -> dict:
    path = ROOT / "cells" / name / "cell.toml"
    if not path.is_file():
        raise BuildError(f"no cell description {path}")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BuildError(f"{path} is not readable TOML: {error}") from None


def hdl_python() -> Path:
    python = ROOT / ".venv-hdl21" / "bin" / "python"
    if not python.is_file():
        raise BuildError(f"the Hdl21 venv is missing ({python}); run make venvs")
    return python


def schematic(name: str) -> Path:
    folder = BUILD / name
    script = ROOT / "cells" / name / "schematic.py"
    result = subprocess.run([str(hdl_python()), str(script), str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BuildError(f"{script} failed:\n{result.stdout}{result.stderr}")
    netlist = folder / f"{name}.spice"
    if not netlist.is_file():
        raise BuildError(f"{script} wrote no {netlist}")

    # write the CDL view with its generator named
    cdl = BUILD / "cdl" / f"{name}.cdl"
    cdl.parent.mkdir(parents=True, exist_ok=True)
    cdl.write_text(f"* {name} netlist, written by cells/{name}/schematic.py through {GENERATOR}; do not edit\n"
                   + netlist.read_text())
    return netlist


def moved(block: PlacedBlock, dx: int, dy: int) -> PlacedBlock:
    drawing = Drawing(block.name, block.drawing.width, block.drawing.height,
                      [Shape(s.layer, s.box.moved(dx, dy), s.net) for s in block.drawing.shapes],
                      [Pin(p.net, p.layer, p.box.moved(dx, dy)) for p in block.drawing.pins])
    return PlacedBlock(block.name, drawing,
                       [Terminal(t.net, t.box.moved(dx, dy), t.channel) for t in block.terminals],
                       [Channel(c.index, c.box.moved(dx, dy)) for c in block.channels],
                       dict(block.tracks),
                       [Band(b.net, b.side, b.box.moved(dx, dy), tuple(box.moved(dx, dy) for box in b.targets))
                        for b in block.bands])


def check_clear(drawing: Drawing, block: str, cell: Drawing, frame) -> None:
    bounds = drawing.bounds()

    # keep every block clear of the side keep-outs
    for shape in drawing.shapes:
        depth = frame.depth(shape.layer, shape.box.y0, shape.box.y1)
        if shape.box.x0 < depth or shape.box.x1 > cell.width - depth:
            raise BuildError(f"block {block} of {cell.name} reaches into the side keep-out on {shape.layer}")
    if bounds.y0 < 0 or bounds.y1 > cell.height:
        raise BuildError(f"block {block} of {cell.name} lies outside the frame")


def extent(block: PlacedBlock) -> Box:
    bounds = block.drawing.bounds()
    for channel in block.channels:
        bounds = bounds.union(channel.box)
    return bounds


def check_apart(blocks: list[PlacedBlock]) -> None:
    # stop on blocks whose shapes or channels overlap
    for index, first in enumerate(blocks):
        for second in blocks[index + 1:]:
            if extent(first).overlaps(extent(second)):
                raise BuildError(f"blocks {first.name} and {second.name} overlap")


def layout(name: str, kit: Path, rules, frame, layers) -> Drawing:
    description = read_cell(name)
    stick = parse_stick(ROOT / "cells" / name / f"{name}.stick")
    if stick.name != name:
        raise BuildError(f"{stick.path} describes {stick.name}, not {name}")

    # draw the frame
    pitches = description["pitches"]
    core = [(pin, frame.pitch * index + frame.pitch // 2) for index, pin in enumerate(description.get("core", []))]
    cell = draw_frame(Drawing(name), frame, rules, pitches, description["pads"], core, description.get("bias", True))

    # place the blocks
    blocks = []
    for block in stick.blocks:
        placed = compact(block, rules)
        check_clear(placed.drawing, block.name, cell, frame)
        blocks.append(placed)
    check_apart(blocks)

    # route and merge
    anchors = frame_anchors(frame, cell, description["pads"], core, description.get("bias", True))
    margins = {layer: frame.margin(layer) for layer in ROUTED_LAYERS}
    wide = {net: round(width * 1000) for net, width in description.get("wide", {}).items()}
    route(cell, blocks, anchors, rules, margins, wide)
    for block in blocks:
        cell.shapes += block.drawing.shapes
    return cell


def model(name: str) -> Path:
    return write_model(BUILD / "verilog" / f"{name}.v", model_text(name, read_cell(name), GENERATOR))


def views(name: str, cell: Drawing, frame) -> None:
    pins = read_cell(name)["pins"]
    write_lef(cell, pins, frame.site.name, BUILD / "lef" / f"{name}.lef", class_line="PAD INOUT", generator=GENERATOR)
    model(name)


def library_error(message: str) -> BuildError:
    return BuildError(f"{LIBRARY}: {message}")


def check_keys(table: dict, keys: set[str], where: str) -> None:
    for key in table:
        if key not in keys:
            raise library_error(f"{where} has unknown key {key!r}")
    for key in sorted(keys):
        if key not in table:
            raise library_error(f"{where} has no key {key!r}")


def read_library() -> Library:
    path = ROOT / LIBRARY
    if not path.is_file():
        raise BuildError(f"no library description {path}")
    try:
        with path.open("rb") as handle:
            description = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BuildError(f"{path} is not readable TOML: {error}") from None
    check_keys(description, LIBRARY_KEYS, "the description")

    # check the cell list
    cells = description["cells"]
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise library_error(f"cells must be a list of cell names, not {cells!r}")
    for cell in cells:
        if not CELL_NAME.fullmatch(cell):
            raise library_error(f"cell name must be bp_ and lower-case words, not {cell!r}")
        if cells.count(cell) > 1:
            raise library_error(f"{cell} is listed {cells.count(cell)} times")
        if not (ROOT / "cells" / cell / "cell.toml").is_file():
            raise library_error(f"{cell} has no description cells/{cell}/cell.toml")

    # check both arrays
    plans = {}
    for pattern in PATTERNS:
        table = description[pattern]
        if not isinstance(table, dict):
            raise library_error(f"{pattern} must be a table, not {table!r}")
        check_keys(table, ARRAY_KEYS, f"[{pattern}]")
        name, deck = table["name"], table["deck"]
        if not isinstance(name, str) or not CELL_NAME.fullmatch(name):
            raise library_error(f"[{pattern}] name must be bp_ and lower-case words, not {name!r}")
        if not isinstance(deck, str) or not DECK_PATH.fullmatch(deck):
            raise library_error(f"[{pattern}] deck must be a path benches/NAME.sp, not {deck!r}")
        taken = cells + [plan.name for plan in plans.values()]
        if name in taken:
            raise library_error(f"[{pattern}] repeats the name {name!r}")
        if deck in [plan.deck for plan in plans.values()]:
            raise library_error(f"[{pattern}] repeats the deck {deck!r}")
        plans[pattern] = ArrayPlan(pattern, name, deck)
    return Library(cells, plans)


def read_member(cell: str) -> dict:
    # read the pins and width that an array needs, and the cell's side of the bias line
    description = read_cell(cell)
    for key in ("pitches", "pins"):
        if key not in description:
            raise BuildError(f"{cell}: cell.toml has no key {key!r}")
    pitches, pins = description["pitches"], description["pins"]
    if not isinstance(pitches, int) or isinstance(pitches, bool) or pitches < 1:
        raise BuildError(f"{cell}: pitches must be a whole number of at least 1, not {pitches!r}")
    if not isinstance(pins, dict) or not all(isinstance(pin, dict) for pin in pins.values()):
        raise BuildError(f"{cell}: pins must be a table of pin tables")
    if "bias" in pins and pins["bias"].get("direction") not in ("input", "output"):
        raise BuildError(f"{cell}: pin bias must be an input or an output, not {pins['bias'].get('direction')!r}")
    return description


def plan_arrays(library: Library, pitch: int, kit_widths: dict[str, int]) -> dict[str, list[Slot]]:
    widths = dict(kit_widths)
    for cell in library.cells:
        widths[cell] = read_member(cell)["pitches"] * pitch
    patterns = {"row": row_pattern, "kit_row": kit_row_pattern}
    try:
        return {plan.name: tagged(plan.name, patterns[plan.pattern](library.cells), widths)
                for plan in library.plans.values()}
    except ArrayError as error:
        raise BuildError(str(error)) from None


def shared_nets(slots: list[Slot]) -> tuple[str, ...]:
    # share the bias track only in a row of our own cells
    # A kit cell has no bias track, so each of our cells beside one keeps its bias as its own port.
    if any(slot.kit for slot in slots):
        return SUPPLIES
    return SUPPLIES + ("bias",)


def cell_ports(cells: list[str]) -> dict[str, list[str]]:
    return {cell: list(read_cell(cell)["pins"]) for cell in cells} | KIT_PORTS


def library_plans(kit: Path, frame) -> tuple[Library, dict[str, list[Slot]]]:
    library = read_library()
    kit_widths = {cell: macro_width(kit, cell) for cell in KIT_PORTS}
    return library, plan_arrays(library, frame.pitch, kit_widths)


def arrays(kit: Path, frame, built: list[str]) -> list[str]:
    library, plans = library_plans(kit, frame)
    labels = kit_labels(frame, load_layers(kit))
    kit_gds = kit / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
    ports = cell_ports(library.cells)

    # refuse before anything is written, so that a stale deck or a missing cell leaves no array behind
    for cell in library.cells:
        if cell not in built:
            raise BuildError(f"{', '.join(plans)} hold {cell}, which this run does not build; "
                             f"build every cell of {LIBRARY}")
    check_decks(library, plans, ports)

    for array, slots in plans.items():
        shared = shared_nets(slots)
        includes = [BUILD / cell / f"{cell}.spice" for cell in library.cells]
        if any(slot.kit for slot in slots):
            includes.append(kit_io_spice(kit / "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl",
                                         BUILD / "kit" / "sg13g2_io.spice"))

        # place the row and write its netlist
        row = " ".join(f"{slot.tag}{' flipped' if slot.mirrored else ''}" for slot in slots)
        print(f"build: {array}: {row}")
        gds = {cell: BUILD / "gds" / f"{cell}.gds" for cell in library.cells}
        order = array_ports(array, slots, ports, shared)
        labelled = build_array(array, slots, gds, kit_gds, labels, BUILD / "gds" / f"{array}.gds", shared)
        try:
            check_labels(array, labelled, order)
        except ArrayError as error:
            raise BuildError(str(error)) from None
        _write_netlist(array, array_netlist(array, order, slots, ports, shared, includes))
    return list(plans)


def decks(library: Library, plans: dict[str, list[Slot]], ports: dict[str, list[str]]) -> dict[str, str]:
    texts = {}
    for plan in library.plans.values():
        slots = plans[plan.name]
        order = array_ports(plan.name, slots, ports, shared_nets(slots))
        try:
            texts[plan.deck] = array_deck(plan.pattern, plan.name, slots, order, ports)
        except DeckError as error:
            raise BuildError(str(error)) from None
    return texts


def check_decks(library: Library, plans: dict[str, list[Slot]], ports: dict[str, list[str]]) -> None:
    # compare each committed array bench with the one written from the description
    for deck, text in decks(library, plans, ports).items():
        path = ROOT / deck
        if not path.is_file() or path.read_text() != text:
            raise BuildError(f"{deck} differs from the deck that {DECK_GENERATOR} writes from {LIBRARY}; "
                             f"run make decks")


def write_decks(kit: Path, frame) -> list[str]:
    library, plans = library_plans(kit, frame)
    written = []
    for deck, text in decks(library, plans, cell_ports(library.cells)).items():
        (ROOT / deck).write_text(text)
        written.append(deck)
    return written


def centre_um(box: Box) -> tuple[float, float]:
    return (box.x0 + box.x1) / 2000, (box.y0 + box.y1) / 2000


def kit_labels(frame, layers) -> dict[str, list[tuple[str, tuple[int, int], float, float]]]:
    # label the kit pad cell's pins where its LEF puts them, the filler has none
    pad = frame.pad.on("Metal2")[0]
    core = frame.core_pin.metal2
    text = layers.text("Metal2")
    return {"sg13g2_IOPadIn": [("pad", text, *centre_um(pad)), ("p2c", text, *centre_um(core))],
            "sg13g2_Filler200": []}


def _write_netlist(name: str, text: str) -> None:
    path = BUILD / name / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def commit_views(names: list[str], schematic_only: bool = False) -> None:
    # find every view before copying any, so that a refusal leaves the tree alone
    copies = []
    views = (("cdl", "{}.cdl"), ("verilog", "{}.v"))
    if not schematic_only:
        views = (("lef", "{}.lef"),) + views
    for folder, pattern in views:
        for name in names:
            source = BUILD / folder / pattern.format(name)
            if not source.is_file():
                raise BuildError(f"{source} is not built")
            copies.append((source, ROOT / folder / source.name))
    if not schematic_only:
        libraries = sorted((BUILD / "lib").glob("*.lib"))
        if not libraries:
            raise BuildError(f"no Liberty file is built in {BUILD / 'lib'}")
        copies += [(source, ROOT / "lib" / source.name) for source in libraries]

    for source, target in copies:
        shutil.copy(source, target)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="bondpitch.build")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--no-arrays", action="store_true", help="build the cells alone")
    parser.add_argument("--commit-views", action="store_true", help="copy the built views into the tree")
    parser.add_argument("--schematic-only", action="store_true",
                        help="write the schematic netlists, CDL and Verilog models alone")
    parser.add_argument("--write-decks", action="store_true",
                        help=f"write the array benches from {LIBRARY} and build nothing")
    options = parser.parse_args(argv)
    if not options.cells and not options.write_decks:
        parser.error("name at least one cell")

    if options.commit_views:
        commit_views(options.cells, options.schematic_only)
        return 0

    # cells whose layout is not drawn yet
    # Their models are written too, because the model needs no layout and every committed model is compared with a
    # built one.
    if options.schematic_only:
        for name in options.cells:
            print(f"build: {name} schematic")
            schematic(name)
            print(f"build: {name} model")
            model(name)
        return 0

    # read the kit
    kit = kit_root()
    rules = load_rules(kit)
    layers = load_layers(kit)
    frame = load_frame(kit, rules)

    if options.write_decks:
        for deck in write_decks(kit, frame):
            print(f"build: wrote {deck}")
        return 0

    for name in options.cells:
        print(f"build: {name} schematic")
        schematic(name)
        print(f"build: {name} layout")
        cell = layout(name, kit, rules, frame, layers)
        write_gds(cell, layers, BUILD / "gds" / f"{name}.gds")
        print(f"build: {name} views")
        views(name, cell, frame)

    # arrays after every cell, because each holds every cell of the library
    if not options.no_arrays:
        print(f"build: abutment arrays of {LIBRARY}")
        arrays(kit, frame, options.cells)
    return 0


if __name__ == "__main__":
    sys.exit(main())
