# Cell builder

import argparse
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from bondpitch.kit.frame import load_frame, macro_width
from bondpitch.kit.kit import kit_root
from bondpitch.kit.layers import load_layers
from bondpitch.kit.rules import load_rules
from bondpitch.layout.arrays import Slot, array_netlist, build_array, kit_io_spice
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


class BuildError(RuntimeError):
    pass


def read_cell(name: str) -> dict:
    path = ROOT / "cells" / name / "cell.toml"
    if not path.is_file():
        raise BuildError(f"no cell description {path}")
    with path.open("rb") as handle:
        return tomllib.load(handle)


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


def arrays(name: str, kit: Path, frame) -> None:
    description = read_cell(name)
    width = description["pitches"] * frame.pitch
    ports = list(description["pins"])
    ours = {name: BUILD / "gds" / f"{name}.gds"}
    kit_gds = kit / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
    kit_spice = kit_io_spice(kit / "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl", BUILD / "kit" / "sg13g2_io.spice")
    kit_ports = {"sg13g2_IOPadIn": ["iovdd", "iovss", "p2c", "pad", "vdd", "vss"],
                 "sg13g2_Filler200": ["iovdd", "iovss", "vdd", "vss"]}
    kit_width = {cell: macro_width(kit, cell) for cell in kit_ports}
    labels = kit_labels(frame, load_layers(kit))

    # beside itself in every side-by-side flip
    shared = ("iovdd", "iovss", "vdd", "vss", "bias")
    slots = [Slot(name, False, "a", width), Slot(name, False, "b", width),
             Slot(name, True, "c", width), Slot(name, False, "d", width)]
    array = f"{name}_abut"
    order = build_array(array, slots, ours, kit_gds, labels, BUILD / "gds" / f"{array}.gds", shared)
    _write_netlist(array, array_netlist(array, order, slots, {name: ports}, shared,
                                        [BUILD / name / f"{name}.spice"]))

    # between a kit IOPadIn and a kit Filler200, on either side
    # Two of our cells are never put across one Filler200, because their bias tracks would be 1 µm apart.
    shared = ("iovdd", "iovss", "vdd", "vss")
    pad, filler = "sg13g2_IOPadIn", "sg13g2_Filler200"
    slots = [Slot(pad, False, "k", kit_width[pad], kit=True),
             Slot(name, False, "a", width),
             Slot(filler, False, "f", kit_width[filler], kit=True),
             Slot(pad, False, "m", kit_width[pad], kit=True),
             Slot(filler, False, "g", kit_width[filler], kit=True),
             Slot(name, True, "b", width),
             Slot(pad, False, "n", kit_width[pad], kit=True)]
    array = f"{name}_kit"
    order = build_array(array, slots, ours, kit_gds, labels, BUILD / "gds" / f"{array}.gds", shared)
    _write_netlist(array, array_netlist(array, order, slots, {name: ports, **kit_ports}, shared,
                                        [BUILD / name / f"{name}.spice", kit_spice]))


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
        if not options.no_arrays:
            print(f"build: {name} abutment arrays")
            arrays(name, kit, frame)
    return 0


if __name__ == "__main__":
    sys.exit(main())
