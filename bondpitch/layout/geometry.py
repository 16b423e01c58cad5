# Layout geometry

from dataclasses import dataclass, field


@dataclass(frozen=True, order=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"box has negative size: {self}")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    def grown(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx: int, dy: int) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def overlaps(self, other: "Box") -> bool:
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass(frozen=True)
class Shape:
    layer: str
    box: Box
    net: str | None = None


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    box: Box


@dataclass(frozen=True)
class Instance:
    cell: str
    x: int
    y: int
    mirror_x: bool = False
    rotation: int = 0
    library: str | None = None


@dataclass
class Drawing:
    name: str
    width: int = 0
    height: int = 0
    shapes: list[Shape] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)

    def add(self, layer: str, box: Box, net: str | None = None) -> Shape:
        shape = Shape(layer, box, net)
        self.shapes.append(shape)
        return shape

    def pin(self, net: str, layer: str, box: Box) -> Pin:
        pin = Pin(net, layer, box)
        self.pins.append(pin)
        return pin

    def on(self, layer: str) -> list[Shape]:
        return [shape for shape in self.shapes if shape.layer == layer]

    def bounds(self) -> Box:
        boxes = [shape.box for shape in self.shapes] + [pin.box for pin in self.pins]
        if not boxes:
            raise ValueError(f"{self.name} has no shapes")
        result = boxes[0]
        for box in boxes[1:]:
            result = result.union(box)
        return result


def nm(microns: float) -> int:
    return round(microns * 1000)


def um(nanometres: int) -> float:
    return nanometres / 1000
