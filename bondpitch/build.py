# Cell builder

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from bondpitch.kit.frame import load_frame, macro_width
from bondpitch.kit.kit import kit_root
from bondpitch.kit.layers import load_layers
from bondpitch.kit.rules import load_rules
from bondpitch.layout.arrays import SUPPLIES, Slot, array_netlist, build_array, kit_io_spice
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
ARRAY_KEYS = {"name", "slots"}
SLOT_KEYS = {"tag", "cell", "flipped"}

# kit cells that an array can hold, with their ports in the order of the kit CDL
KIT_PORTS = {"sg13g2_IOPadIn": ["iovdd", "iovss", "p2c", "pad", "vdd", "vss"],
             "sg13g2_Filler200": ["iovdd", "iovss", "vdd", "vss"]}


class BuildError(RuntimeError):
    pass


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


def read_arrays(name: str, pitch: int, kit_widths: dict[str, int]) -> dict[str, list[Slot]]:
    description = read_cell(name)
    tables = description.get("array", [])
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise BuildError(f"{name}: array must be a list of [[array]] tables")

    arrays: dict[str, list[Slot]] = {}
    for number, table in enumerate(tables, 1):
        # check the keys of the array
        for key in table:
            if key not in ARRAY_KEYS:
                raise BuildError(f"{name}: [[array]] {number} has unknown key {key!r}")
        for key in sorted(ARRAY_KEYS):
            if key not in table:
                raise BuildError(f"{name}: [[array]] {number} has no key {key!r}")
        suffix = table["name"]
        if not isinstance(suffix, str) or not re.fullmatch(r"[a-z]+", suffix):
            raise BuildError(f"{name}: [[array]] {number} name must be lower-case letters, not {suffix!r}")
        array = f"{name}_{suffix}"
        if array in arrays:
            raise BuildError(f"{name}: [[array]] {number} repeats the name {suffix!r}")
        entries = table["slots"]
        if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
            raise BuildError(f"{array}: slots must be a list of tables, one a slot")

        # resolve each slot's cell and width
        slots = [_slot(array, name, entry, pitch, kit_widths) for entry in entries]
        tags = [slot.tag for slot in slots]
        for tag in tags:
            if tags.count(tag) > 1:
                raise BuildError(f"{array}: tag {tag!r} is given to {tags.count(tag)} slots")
        if not any(slot.cell == name for slot in slots):
            raise BuildError(f"{array}: no slot holds {name}")
        arrays[array] = slots
    return arrays


def _slot(array: str, name: str, entry: dict, pitch: int, kit_widths: dict[str, int]) -> Slot:
    for key in entry:
        if key not in SLOT_KEYS:
            raise BuildError(f"{array}: a slot has unknown key {key!r}")
    tag = entry.get("tag")
    if tag is None:
        raise BuildError(f"{array}: a slot has no key 'tag'")
    if not isinstance(tag, str) or not re.fullmatch(r"[a-z]+", tag):
        raise BuildError(f"{array}: tag must be lower-case letters, not {tag!r}")
    flipped = entry.get("flipped", False)
    if not isinstance(flipped, bool):
        raise BuildError(f"{array}: slot {tag} flipped must be true or false, not {flipped!r}")
    cell = entry.get("cell", name)
    if not isinstance(cell, str):
        raise BuildError(f"{array}: slot {tag} cell must be a name, not {cell!r}")

    # a kit cell, or a cell of the library
    if cell in kit_widths:
        return Slot(cell, flipped, tag, kit_widths[cell], kit=True)
    if not (ROOT / "cells" / cell / "cell.toml").is_file():
        raise BuildError(f"{array}: slot {tag} holds {cell}, which is neither a kit cell "
                         f"({', '.join(sorted(kit_widths))}) nor a cell with a description")
    return Slot(cell, flipped, tag, read_cell(cell)["pitches"] * pitch)


def shared_nets(slots: list[Slot]) -> tuple[str, ...]:
    # share the bias track only in a row of our own cells
    # A kit cell has no bias track, so each of our cells beside one keeps its bias as its own port.
    if any(slot.kit for slot in slots):
        return SUPPLIES
    return SUPPLIES + ("bias",)


def arrays(name: str, kit: Path, frame, built: list[str]) -> list[str]:
    kit_widths = {cell: macro_width(kit, cell) for cell in KIT_PORTS}
    plans = read_arrays(name, frame.pitch, kit_widths)
    labels = kit_labels(frame, load_layers(kit))
    kit_gds = kit / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"

    for array, slots in plans.items():
        # our cells in the order they first appear
        ours = list(dict.fromkeys(slot.cell for slot in slots if not slot.kit))
        for cell in ours:
            if cell not in built:
                raise BuildError(f"{array} holds {cell}, which this run does not build; build {cell} with {name}")
        ports = {cell: list(read_cell(cell)["pins"]) for cell in ours}
        includes = [BUILD / cell / f"{cell}.spice" for cell in ours]

        shared = shared_nets(slots)
        if any(slot.kit for slot in slots):
            ports |= KIT_PORTS
            includes.append(kit_io_spice(kit / "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl",
                                         BUILD / "kit" / "sg13g2_io.spice"))

        # place the row and write its netlist
        row = " ".join(f"{slot.tag}={slot.cell}{' flipped' if slot.mirrored else ''}" for slot in slots)
        print(f"build: {array}: {row}")
        gds = {cell: BUILD / "gds" / f"{cell}.gds" for cell in ours}
        order = build_array(array, slots, gds, kit_gds, labels, BUILD / "gds" / f"{array}.gds", shared)
        _write_netlist(array, array_netlist(array, order, slots, ports, shared, includes))
    return list(plans)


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
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--no-arrays", action="store_true", help="build the cells alone")
    parser.add_argument("--commit-views", action="store_true", help="copy the built views into the tree")
    parser.add_argument("--schematic-only", action="store_true",
                        help="write the schematic netlists, CDL and Verilog models alone")
    options = parser.parse_args(argv)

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

    for name in options.cells:
        print(f"build: {name} schematic")
        schematic(name)
        print(f"build: {name} layout")
        cell = layout(name, kit, rules, frame, layers)
        write_gds(cell, layers, BUILD / "gds" / f"{name}.gds")
        print(f"build: {name} views")
        views(name, cell, frame)

    # arrays after every cell, because an array can hold two of them
    if not options.no_arrays:
        for name in options.cells:
            print(f"build: {name} abutment arrays")
            if not arrays(name, kit, frame, options.cells):
                print(f"build: {name} describes no arrays")
    return 0


if __name__ == "__main__":
    sys.exit(main())
