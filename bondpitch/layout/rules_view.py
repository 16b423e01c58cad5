# Compactor rule view

from bondpitch.layout.geometry import Box


class CompactError(ValueError):
    pass


class Rules:
    def __init__(self, rules):
        self.rules = rules
        self.grid = getattr(rules, "grid_nm", None) or rules.nm("grid")

    def __call__(self, name: str) -> int:
        try:
            return self.rules.nm(name)
        except KeyError as error:
            raise CompactError(f"rule {name} is missing from the rule table ({error})") from None

    def area(self, name: str) -> int:
        try:
            return int(-(-self.rules[name] * 1e6 // 1))
        except KeyError as error:
            raise CompactError(f"rule {name} is missing from the rule table ({error})") from None

    def up(self, value: int) -> int:
        return -(-value // self.grid) * self.grid

    def half(self, width: int) -> int:
        return width // (2 * self.grid) * self.grid


def track_height(rules: Rules, slots: int) -> int:
    r = rules
    width = max(r("Mn.a"), r("V1.a") + 2 * r("Mn.c"))
    return slots * width + (slots + 1) * r("Mn.b")


def bounding_box(boxes: list[Box]) -> Box:
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result
