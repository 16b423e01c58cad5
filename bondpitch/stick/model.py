# Stick diagram model

from dataclasses import dataclass, field

CAP_KINDS = ("hv_ncap", "hv_pcap")
MOS_KINDS = ("hv_nmos", "hv_pmos", "lv_nmos", "lv_pmos") + CAP_KINDS
RESISTOR_KINDS = ("rppd",)
BIPOLAR_KINDS = ("pnp_mpa",)
KINDS = MOS_KINDS + RESISTOR_KINDS + BIPOLAR_KINDS


@dataclass(frozen=True)
class Contact:
    net: str


@dataclass(frozen=True)
class Gate:
    net: str


@dataclass(frozen=True)
class Plain:
    pass


@dataclass(frozen=True)
class Empty:
    pass


Entry = Contact | Gate | Plain | Empty


@dataclass
class Strip:
    name: str
    kind: str
    w: int
    l: int
    well: str | None = None
    line: int = 0
    head: int | None = None

    @property
    def polarity(self) -> str:
        if self.kind in RESISTOR_KINDS:
            return "r"
        if self.kind in BIPOLAR_KINDS:
            return "pnp"
        return "p" if self.kind.endswith(("pmos", "pcap")) else "n"

    @property
    def thick(self) -> bool:
        return self.kind.startswith("hv_")

    @property
    def cap(self) -> bool:
        return self.kind in CAP_KINDS


@dataclass
class Row:
    strip: str
    entries: list[Entry]
    joined: list[bool]
    line: int = 0


@dataclass(frozen=True)
class Track:
    layer: str
    index: int
    net: str
    line: int = 0


@dataclass(frozen=True)
class Comb:
    net: str
    side: str
    line: int = 0


@dataclass(frozen=True)
class Match:
    nets: tuple[str, ...]
    order: str
    dummy: str | None = None
    line: int = 0
    path: str = ""
    by: str | None = None

    @property
    def where(self) -> str:
        return f"{self.path}:{self.line}"


@dataclass(frozen=True)
class Centroid:
    nets: tuple[str, ...]
    line: int = 0


@dataclass
class Block:
    name: str
    x: int
    y: int
    strips: list[Strip] = field(default_factory=list)
    rows: dict[str, Row] = field(default_factory=dict)
    tracks: list[Track] = field(default_factory=list)
    line: int = 0
    combs: list[Comb] = field(default_factory=list)
    matches: list[Match] = field(default_factory=list)
    # rows of units of each pnp_mpa strip, bottom row first
    arrays: dict[str, list[Row]] = field(default_factory=dict)
    centroids: list[Centroid] = field(default_factory=list)

    @property
    def columns(self) -> int:
        rows = list(self.rows.values()) + [row for rows in self.arrays.values() for row in rows]
        return len(rows[0].entries) if rows else 0


@dataclass
class StickCell:
    name: str
    blocks: list[Block] = field(default_factory=list)
    path: str = ""
