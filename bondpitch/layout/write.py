# GDS writer

import math
from functools import lru_cache
from pathlib import Path

from bondpitch.kit.kit import KitError
from bondpitch.kit.layers import Layers
from bondpitch.layout.geometry import Drawing, Instance, um


class WriteError(KitError):
    pass


def _library_of(instance: Instance, library: Path | None) -> Path:
    source = Path(instance.library) if instance.library else library
    if source is None:
        raise WriteError(f"instance of {instance.cell} names no GDS library")
    if not source.is_file():
        raise WriteError(f"GDS library {source} for {instance.cell} is missing")
    return source


def _label_point(box) -> tuple[int, int]:
    return (box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2


def _check_rotation(instance: Instance) -> int:
    if instance.rotation % 90:
        raise WriteError(f"instance of {instance.cell} has rotation {instance.rotation}, not a multiple of 90")
    return instance.rotation % 360


def write_gds(drawing: Drawing, layers: Layers, path: Path, library: Path | None = None) -> Path:
    try:
        import klayout.db as db
    except ImportError:
        return write_gds_gdstk(drawing, layers, path, library)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(drawing.name)

    # write shapes, pins and labels
    def index(layer_datatype):
        return layout.layer(*layer_datatype)

    for shape in drawing.shapes:
        box = shape.box
        top.shapes(index(layers[shape.layer])).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    for pin in drawing.pins:
        box = pin.box
        top.shapes(index(layers.pin(pin.layer))).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        x, y = _label_point(box)
        top.shapes(index(layers.text(pin.layer))).insert(db.Text(pin.net, db.Trans(x, y)))

    # place kit cells by reference
    cells = {}
    for instance in drawing.instances:
        rotation = _check_rotation(instance)
        if instance.cell not in cells:
            source = _library_of(instance, library)
            kit = _klayout_library(str(source))
            if not kit.has_cell(instance.cell):
                raise WriteError(f"cell {instance.cell} is not in {source}")
            target = layout.create_cell(instance.cell)
            target.copy_tree(kit.cell(instance.cell))
            cells[instance.cell] = target
        trans = db.Trans(rotation // 90, instance.mirror_x, instance.x, instance.y)
        top.insert(db.CellInstArray(cells[instance.cell].cell_index(), trans))

    layout.write(str(path))
    return path


@lru_cache(maxsize=4)
def _klayout_library(path: str):
    import klayout.db as db

    layout = db.Layout()
    layout.read(path)
    return layout


def write_gds_gdstk(drawing: Drawing, layers: Layers, path: Path, library: Path | None = None) -> Path:
    import gdstk

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    output = gdstk.Library(unit=1e-6, precision=1e-9)
    top = output.new_cell(drawing.name)

    # write shapes, pins and labels
    for shape in drawing.shapes:
        layer, datatype = layers[shape.layer]
        box = shape.box
        top.add(gdstk.rectangle((um(box.x0), um(box.y0)), (um(box.x1), um(box.y1)), layer=layer, datatype=datatype))
    for pin in drawing.pins:
        box = pin.box
        layer, datatype = layers.pin(pin.layer)
        top.add(gdstk.rectangle((um(box.x0), um(box.y0)), (um(box.x1), um(box.y1)), layer=layer, datatype=datatype))
        layer, texttype = layers.text(pin.layer)
        x, y = _label_point(box)
        top.add(gdstk.Label(pin.net, (um(x), um(y)), layer=layer, texttype=texttype))

    # place kit cells by reference
    cells = {}
    for instance in drawing.instances:
        rotation = _check_rotation(instance)
        if instance.cell not in cells:
            source = _library_of(instance, library)
            raw = _gdstk_library(str(source))
            if instance.cell not in raw:
                raise WriteError(f"cell {instance.cell} is not in {source}")
            cell = raw[instance.cell]
            for needed in [cell, *cell.dependencies(True)]:
                if needed.name not in {existing.name for existing in output.cells}:
                    output.add(needed)
            cells[instance.cell] = cell
        top.add(gdstk.Reference(cells[instance.cell], (um(instance.x), um(instance.y)),
                                rotation=math.radians(rotation), x_reflection=instance.mirror_x))

    output.write_gds(str(path))
    return path


@lru_cache(maxsize=4)
def _gdstk_library(path: str):
    import gdstk

    return gdstk.read_rawcells(path)
