# Placed blocks and routing anchors

from dataclasses import dataclass, field

from bondpitch.layout.geometry import Box, Drawing


@dataclass(frozen=True)
class Terminal:
    net: str
    box: Box
    channel: int


@dataclass(frozen=True)
class Channel:
    index: int
    box: Box


@dataclass(frozen=True)
class Band:
    net: str
    side: str
    box: Box
    targets: tuple[Box, ...]


@dataclass
class PlacedBlock:
    name: str
    drawing: Drawing
    terminals: list[Terminal] = field(default_factory=list)
    channels: list[Channel] = field(default_factory=list)
    tracks: dict[tuple[int, str], int] = field(default_factory=dict)
    bands: list[Band] = field(default_factory=list)


@dataclass(frozen=True)
class Anchor:
    net: str
    layer: str
    box: Box
    kind: str
