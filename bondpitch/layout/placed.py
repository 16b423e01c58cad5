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


@dataclass
class PlacedBlock:
    name: str
    drawing: Drawing
    terminals: list[Terminal] = field(default_factory=list)
    channels: list[Channel] = field(default_factory=list)
    tracks: dict[tuple[int, str], int] = field(default_factory=dict)


@dataclass(frozen=True)
class Anchor:
    net: str
    layer: str
    box: Box
    kind: str
