from bondpitch.stick.model import Block, Centroid, Comb, Contact, Empty, Gate, Plain, Row, StickCell, Strip, Track
from bondpitch.stick.parser import StickError, parse_stick, parse_text

__all__ = [
    "Block",
    "Centroid",
    "Comb",
    "Contact",
    "Empty",
    "Gate",
    "Plain",
    "Row",
    "StickCell",
    "Strip",
    "Track",
    "StickError",
    "parse_stick",
    "parse_text",
]
