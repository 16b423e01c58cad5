# Stick cell built alone

import argparse
import sys
from pathlib import Path

from bondpitch.kit.kit import kit_root
from bondpitch.kit.layers import load_layers
from bondpitch.kit.rules import load_rules
from bondpitch.layout.compact import compact
from bondpitch.layout.geometry import Drawing
from bondpitch.layout.route import METALS, Router
from bondpitch.layout.write import write_gds
from bondpitch.stick.model import StickCell
from bondpitch.stick.parser import parse_stick

# Leave 5 µm round the blocks, room for the risers and trunks of nets that span channels.
BORDER = 5000


def build_alone(stick: StickCell, rules) -> Drawing:
    blocks = [compact(block, rules) for block in stick.blocks]

    # size the cell round the blocks and their channels
    bounds = None
    for block in blocks:
        for box in [block.drawing.bounds()] + [channel.box for channel in block.channels]:
            bounds = box if bounds is None else bounds.union(box)
    if bounds.x0 < BORDER or bounds.y0 < BORDER:
        raise ValueError(f"{stick.path}: blocks of {stick.name} must lie at least {BORDER / 1000} µm from the origin")
    cell = Drawing(stick.name, bounds.x1 + BORDER, bounds.y1 + BORDER)

    # route without a frame and label every track
    router = Router(cell, rules, {layer: 0 for layer in METALS})
    router.run(blocks, [])
    for block in blocks:
        cell.shapes += block.drawing.shapes
    for track in router.tracks:
        cell.pin(track.net, "Metal2", track.box)
    return cell


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Build a stick file alone, routed and labelled, into a GDS.")
    parser.add_argument("stick", type=Path)
    parser.add_argument("gds", type=Path)
    options = parser.parse_args(argv)
    kit = kit_root()
    cell = build_alone(parse_stick(options.stick), load_rules(kit))
    write_gds(cell, load_layers(kit), options.gds)
    print(f"wrote {options.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
