# Layer map reader

import xml.etree.ElementTree as ElementTree
from pathlib import Path

from bondpitch.kit.kit import KitError, kit_file

LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"


class MissingLayer(KitError, KeyError):
    def __str__(self):
        return str(self.args[0]) if self.args else ""


class Layers:
    def __init__(self, purposes: dict[tuple[str, str], tuple[int, int]], source: str):
        self.purposes = purposes
        self.source = source

    def get(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        if (name, purpose) not in self.purposes:
            raise MissingLayer(f"layer {name}.{purpose} is not in {self.source}")
        return self.purposes[(name, purpose)]

    def __getitem__(self, name: str) -> tuple[int, int]:
        return self.get(name, "drawing")

    def __contains__(self, name: str) -> bool:
        return (name, "drawing") in self.purposes

    def pin(self, name: str) -> tuple[int, int]:
        return self.get(name, "pin")

    def text(self, name: str) -> tuple[int, int]:
        return self.get(name, "text")

    def names(self) -> list[str]:
        return sorted({name for name, purpose in self.purposes if purpose == "drawing"})

    def name_of(self, layer: int, datatype: int) -> tuple[str, str]:
        for key, value in self.purposes.items():
            if value == (layer, datatype):
                return key
        raise MissingLayer(f"GDS layer {layer}/{datatype} is not in {self.source}")


def load_layers(root: Path) -> Layers:
    path = kit_file(root, LAYER_PROPERTIES)
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise KitError(f"layer properties {path} are not XML: {error}") from None

    # collect name.purpose entries with a layer/datatype source
    purposes = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        if "." not in name or not source:
            continue
        layer_name, purpose = name.split(".", 1)
        try:
            layer, datatype = (int(part) for part in source.split("@")[0].split("/"))
        except ValueError:
            raise KitError(f"layer {name} in {path} has an unreadable source {source!r}") from None
        purposes[(layer_name, purpose)] = (layer, datatype)

    if not purposes:
        raise KitError(f"layer properties {path} define no layers")
    return Layers(purposes, str(path))
