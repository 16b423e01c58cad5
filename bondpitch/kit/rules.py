# Rule table reader

import json
import math
from decimal import Decimal
from pathlib import Path

from bondpitch.kit.kit import KitError, kit_file

TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class MissingRule(KitError, KeyError):
    def __str__(self):
        return str(self.args[0]) if self.args else ""


class BadRule(KitError):
    pass


def read_table(root: Path) -> dict:
    path = kit_file(root, TABLE)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise KitError(f"rule table {path} is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise KitError(f"rule table {path} has no drc_rules section")
    return dict(data["drc_rules"])


def load_rules(root: Path) -> "Rules":
    return Rules(read_table(root), source=str(Path(root) / TABLE))


class Rules:
    def __init__(self, table: dict, source: str = "rule table"):
        self.table = table
        self.source = source
        self.grid = self._number("grid")
        if self.grid <= 0:
            raise BadRule(f"grid in {source} is not positive ({self.grid})")
        self.grid_nm = self._nanometres(self.grid)
        if self.grid_nm <= 0 or Decimal(repr(self.grid)) * 1000 != self.grid_nm:
            raise BadRule(f"grid in {source} is not a whole number of nanometres ({self.grid})")

    def _number(self, key: str) -> float:
        if key not in self.table:
            raise MissingRule(f"rule {key} is not in {self.source}")
        value = self.table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BadRule(f"rule {key} in {self.source} is not a number ({value!r})")
        return float(value)

    @staticmethod
    def _nanometres(microns: float) -> int:
        return int((Decimal(repr(microns)) * 1000).to_integral_value(rounding="ROUND_CEILING"))

    def __getitem__(self, name: str) -> float:
        return self._number(name.replace(".", "_"))

    def __contains__(self, name: str) -> bool:
        return name.replace(".", "_") in self.table

    def nm(self, name: str) -> int:
        # round up to the grid so that a rule is never undercut
        exact = Decimal(repr(self[name])) * 1000
        steps = (exact / self.grid_nm).to_integral_value(rounding="ROUND_CEILING")
        return int(steps) * self.grid_nm

    def largest(self, *names: str) -> int:
        return max(self.nm(name) for name in names)

    def snap_up(self, value_nm: int) -> int:
        return -(-value_nm // self.grid_nm) * self.grid_nm

    def snap(self, value_nm: int) -> int:
        return (2 * value_nm + self.grid_nm) // (2 * self.grid_nm) * self.grid_nm

    def on_grid(self, value_nm: int) -> bool:
        return value_nm % self.grid_nm == 0
