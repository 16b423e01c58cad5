# LEF abstract writer

from pathlib import Path

from bondpitch.layout.geometry import Box, Drawing, um

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}


class LefError(ValueError):
    pass


def number(value_nm: int) -> str:
    return f"{um(value_nm):.3f}"


def rect(box: Box) -> str:
    return f"RECT {number(box.x0)} {number(box.y0)} {number(box.x1)} {number(box.y1)} ;"


def obstruction(drawing: Drawing, layer: str, pin_boxes: list[Box]) -> list[Box]:
    # cover the layer's own metal that no pin covers
    shapes = [shape.box for shape in drawing.on(layer)]
    if not shapes:
        return []
    bounds = shapes[0]
    for box in shapes[1:]:
        bounds = bounds.union(box)
    free = [box for box in shapes if not any(_inside(box, pin) for pin in pin_boxes)]
    return [bounds] if free else []


def _inside(box: Box, outer: Box) -> bool:
    return outer.x0 <= box.x0 and outer.y0 <= box.y0 and box.x1 <= outer.x1 and box.y1 <= outer.y1


def lef_text(drawing: Drawing, pins: dict[str, dict], site: str, class_line: str, generator: str) -> str:
    if drawing.width <= 0 or drawing.height <= 0:
        raise LefError(f"{drawing.name} has no size")

    # check that every port has metal
    drawn = {pin.net for pin in drawing.pins}
    missing = [name for name in pins if name not in drawn]
    if missing:
        raise LefError(f"{drawing.name}: ports without a pin shape: {', '.join(missing)}")

    lines = [f"# {drawing.name} abstract, written by {generator}; do not edit",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {drawing.name}",
             f"    CLASS {class_line} ;",
             "    ORIGIN 0.000 0.000 ;",
             f"    FOREIGN {drawing.name} 0.000 0.000 ;",
             f"    SIZE {number(drawing.width)} BY {number(drawing.height)} ;",
             "    SYMMETRY X Y R90 ;",
             f"    SITE {site} ;"]

    # write pins in port order
    for name, pin in pins.items():
        lines += [f"  PIN {name}",
                  f"    DIRECTION {pin['direction'].upper()} ;",
                  f"    USE {pin['use'].upper()} ;"]
        shapes = sorted((p for p in drawing.pins if p.net == name),
                        key=lambda p: (METALS.index(p.layer), p.box))
        for shape in shapes:
            lines += ["    PORT", f"      LAYER {shape.layer} ;", f"        {rect(shape.box)}", "    END"]
        lines.append(f"  END {name}")

    # cover the rest of the metal
    lines.append("  OBS")
    for layer in METALS:
        pin_boxes = [p.box for p in drawing.pins if p.layer == layer]
        for box in obstruction(drawing, layer, pin_boxes):
            lines += [f"    LAYER {layer} ;", f"      {rect(box)}"]
    lines += ["  END", f"END {drawing.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(drawing: Drawing, pins: dict[str, dict], site: str, path: Path,
              class_line: str = "BLOCK", generator: str = "bondpitch.views.lef") -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef_text(drawing, pins, site, class_line, generator))
    return path
