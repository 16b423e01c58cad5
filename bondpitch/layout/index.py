# Shape index for the router

from collections import defaultdict
from collections.abc import Iterator

from bondpitch.layout.geometry import Box

Entry = tuple[Box, str | None]


class ShapeIndex:
    def __init__(self, step: int):
        if step <= 0:
            raise ValueError(f"index step must be positive, not {step}")
        self.step = step
        self.entries: list[Entry] = []
        self.buckets: dict[tuple[int, int], list[int]] = defaultdict(list)
        self.filed = 0

    def __len__(self) -> int:
        return len(self.entries)

    def __iter__(self) -> Iterator[Entry]:
        return iter(self.entries)

    def append(self, entry: Entry) -> None:
        self.entries.append(entry)

    def spanned(self, box: Box) -> Iterator[tuple[int, int]]:
        step = self.step
        for column in range(box.x0 // step, box.x1 // step + 1):
            for row in range(box.y0 // step, box.y1 // step + 1):
                yield column, row

    def near(self, box: Box, reach: int) -> list[Entry]:
        if reach < 0:
            raise ValueError(f"search reach must not be negative, not {reach}")

        # file new entries into buckets
        # Filing waits for the first search, because most layers the router
        # loads (diffusion, contacts, the frame's top vias) are never searched.
        for number in range(self.filed, len(self.entries)):
            for key in self.spanned(self.entries[number][0]):
                self.buckets[key].append(number)
        self.filed = len(self.entries)

        # gather candidates from the buckets the grown box covers
        area = box.grown(reach)
        found = set()
        for key in self.spanned(area):
            bucket = self.buckets.get(key)
            if bucket:
                found.update(bucket)

        # keep those closer than reach on both axes, in the order they were added
        result = []
        for number in sorted(found):
            entry = self.entries[number]
            other = entry[0]
            if other.x0 < area.x1 and area.x0 < other.x1 and other.y0 < area.y1 and area.y0 < other.y1:
                result.append(entry)
        return result
