# Test cells for the kit DRC tiles

import hashlib
import traceback
from dataclasses import replace
from pathlib import Path

from bondpitch.kit.frame import load_frame
from bondpitch.kit.kit import kit_root
from bondpitch.kit.layers import load_layers
from bondpitch.kit.rules import load_rules
from bondpitch.layout.compact import compact
from bondpitch.layout.frame import draw_frame
from bondpitch.layout.geometry import Box, Drawing
from bondpitch.layout.placed import Anchor
from bondpitch.layout.route import METALS, route
from bondpitch.layout.standalone import build_alone
from bondpitch.layout.write import write_gds
from bondpitch.stick import parse_stick
from drc_tile import Built

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"
PNP_PORTS = ["e1", "e2", "vb", "iovss"]


def compacted(name: str, rules, layers) -> Drawing:
    cell = parse_stick(CASES / f"{name}.stick")
    placed = compact(cell.blocks[0], rules, layers)
    placed.drawing.name = cell.name
    return placed.drawing


def nudged_pair(name: str, rules, layers) -> Drawing:
    cell = build_alone(parse_stick(CASES / "pair_case.stick"), rules)
    cell.name = "bp_pair_nudged"

    # move the left dummy gate one grid step towards its right-hand contact
    left = min(shape.box.x0 for shape in cell.shapes if shape.layer == "GatPoly" and shape.net == "iovss")
    step = rules.grid_nm
    cell.shapes = [replace(shape, box=shape.box.moved(step, 0))
                   if shape.layer == "GatPoly" and shape.box.x0 == left else shape for shape in cell.shapes]
    print(f"left dummy gate moved {step} nm to the right")
    return cell


def routed_array(name: str, rules, layers) -> Drawing:
    # place the array in a cell of its own with a Metal3 pin for each port above it, and route it
    placed = compact(parse_stick(CASES / f"{name}.stick").blocks[0], rules, layers)
    margin = 5000
    cell = Drawing(name, placed.drawing.width + 2 * margin, placed.drawing.height + 3 * margin)
    anchors = []
    step = cell.width // len(PNP_PORTS)
    for index, net in enumerate(PNP_PORTS):
        x0 = (index * step + step // 2 - 1000) // 5 * 5
        box = Box(x0, cell.height - 2500, x0 + 2000, cell.height - 500)
        cell.add("Metal3", box, net)
        cell.pin(net, "Metal3", box)
        anchors.append(Anchor(net, "Metal3", box, "core"))
    route(cell, [placed], anchors, rules, {layer: 0 for layer in METALS})
    cell.shapes += placed.drawing.shapes
    return cell


def arrays_apart(name: str, rules, layers) -> tuple[Drawing, int]:
    cell = parse_stick(CASES / f"{name}.stick")
    drawing = Drawing(cell.name)
    wells = []
    for block in cell.blocks:
        placed = compact(block, rules, layers)
        drawing.shapes += placed.drawing.shapes
        wells += [shape.box for shape in placed.drawing.on("NWell")]
    left, right = sorted(wells)
    return drawing, right.x0 - left.x1


def routed_frame(name: str, rules, layers) -> Drawing:
    # draw the router's own test cell
    from test_route import routed

    return routed((rules, load_frame(kit_root(), rules), layers))


def frame_alone(name: str, rules, layers) -> Drawing:
    # draw the frame cell of the writer tests
    from test_write import CORE_PINS

    return draw_frame(Drawing("bp_frametest"), load_frame(kit_root(), rules), rules, 2, ["padp", "padn"], CORE_PINS)


def alone(name: str, rules, layers) -> Drawing:
    return build_alone(parse_stick(CASES / f"{name}.stick"), rules)


def array_pair(name: str, rules, layers) -> Drawing:
    return arrays_apart(name, rules, layers)[0]


# Cases of the one tile and their build folders
# The clean and the planted cases share the tile, so that the deck runs once.
TILE = "bp_drc_cases"
CLEAN = {
    "hv_pair": (compacted, "compacttest"),
    "lv_pair": (compacted, "compacttest"),
    "rppd": (compacted, "compacttest"),
    "mixed": (compacted, "compacttest"),
    "cap_case": (alone, "matchtest"),
    "pair_case": (alone, "matchtest"),
    "rppd_case": (alone, "matchtest"),
    "pnp_array": (routed_array, "pnptest"),
    "pnp_pair": (array_pair, "pnptest"),
    "routed_frame": (routed_frame, "routetest"),
    "frame": (frame_alone, "frametest"),
}
PLANTED = {
    "pair_nudged": (nudged_pair, "matchtest"),
    "pnp_pair_close": (array_pair, "pnptest"),
}


# Files that the cases and tiles are made from
# The tests refuse results made from other files, so that pytest run alone after a change does not
# read the tiles of the old tree.
SOURCES = ["bondpitch/**/*.py", "bondpitch/**/*.toml", "tests/drc_cases.py", "tests/drc_tile.py",
           "tests/drc_tiles.py", "tests/test_route.py", "tests/test_write.py", "tests/cases/*.stick"]


def sources_digest(root: Path = ROOT) -> str:
    digest = hashlib.sha256()
    for path in sorted({path for pattern in SOURCES for path in root.glob(pattern) if path.is_file()}):
        digest.update(path.relative_to(root).as_posix().encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def build_cases(cases: dict) -> dict[str, Built]:
    root = kit_root()
    rules, layers = load_rules(root), load_layers(root)
    built = {}
    for name, (builder, folder) in cases.items():
        # keep a failed case apart, so that only its own tests fail
        try:
            drawing = builder(name, rules, layers)
            gds = write_gds(drawing, layers, BUILD / folder / f"{drawing.name}.gds")
            built[name] = Built(name, drawing.name, gds)
            print(f"built {name} into {gds}")
        except Exception as error:
            traceback.print_exc()
            built[name] = Built(name, error=f"{type(error).__name__}: {error}")
    return built
