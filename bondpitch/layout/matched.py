# Matched group check

from dataclasses import dataclass

from bondpitch.stick.model import Block, Contact, Gate, Match, Plain, Strip


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class _Unit:
    net: str | None
    dummy: bool
    tied: bool
    column: int
    run: int
    x: int
    y: int


def _units(match: Match, strip: Strip, entries: list, runs: list[list[int]], centres: list[int], y: int) -> list[_Unit]:
    # make one unit for each gate of a MOS strip and each body of a resistor strip
    run_of = {column: index for index, run in enumerate(runs) for column in run}
    units = []
    for column, entry in enumerate(entries):
        if strip.polarity == "r":
            if not isinstance(entry, Plain):
                continue
            if match.by:
                raise MismatchError(f"{match.where}: by={match.by} counts gates, and strip '{strip.name}' is a "
                                    f"resistor strip")
            sides = {entries[column - 1].net, entries[column + 1].net}
            dummy = sides == {match.dummy}
            tied = dummy
            nets = sides
            what = "segment"
        else:
            if not isinstance(entry, Gate):
                continue
            sides = {entries[other].net for other in (column - 1, column + 1)
                     if run_of.get(other) == run_of[column] and isinstance(entries[other], Contact)}
            dummy = entry.net == match.dummy
            tied = match.dummy in sides
            nets = sides if match.by == "diffusion" else sides | {entry.net}
            what = "gate"

        # give the unit to the one matched net on its gate, its diffusions or its heads
        hits = [net for net in match.nets if net in nets]
        if len(hits) > 1 and not dummy:
            raise MismatchError(f"{match.where}: the {what} in column {column} of strip '{strip.name}' "
                                f"belongs to both {hits[0]} and {hits[1]}")
        net = hits[0] if hits and not dummy else None
        units.append(_Unit(net, dummy, tied, column, run_of[column], centres[column], y))
    return units


def _check_dummies(match: Match, strip: Strip, units: list[_Unit]):
    what = "segment" if strip.polarity == "r" else "gate"
    matched = [index for index, unit in enumerate(units) if unit.net]
    for side, end, step in (("left", matched[0], -1), ("right", matched[-1], 1)):
        index = end + step
        if not 0 <= index < len(units) or not units[index].dummy:
            raise MismatchError(f"{match.where}: strip '{strip.name}' has no dummy {what} on {match.dummy} "
                                f"{side} of column {units[end].column}")
        dummy = units[index]
        if strip.polarity == "r":
            continue

        # check that a MOS dummy shares the group's diffusion and ties its gate to its own source
        if dummy.run != units[end].run:
            raise MismatchError(f"{match.where}: the dummy gate in column {dummy.column} of strip '{strip.name}' "
                                f"does not share the diffusion of column {units[end].column}")
        if not dummy.tied:
            raise MismatchError(f"{match.where}: the dummy gate in column {dummy.column} of strip '{strip.name}' "
                                f"has no diffusion on {match.dummy}")


def _check_interleave(match: Match, strip: Strip, units: list[_Unit]):
    # group neighbouring units of one net, then ask for equal groups in a fixed cycle
    groups = []
    for unit in units:
        if not unit.net:
            continue
        if groups and groups[-1][0] == unit.net:
            groups[-1][1] += 1
        else:
            groups.append([unit.net, 1])
    order = " ".join(f"{net}x{size}" for net, size in groups)
    count = len(match.nets)
    cycle = [net for net, _ in groups[:count]]
    if len(set(cycle)) < count or any(net != cycle[index % count] for index, (net, _) in enumerate(groups)):
        raise MismatchError(f"{match.where}: strip '{strip.name}' is not interdigitated ({order})")
    if len({size for _, size in groups}) > 1:
        raise MismatchError(f"{match.where}: strip '{strip.name}' has groups of unequal size ({order})")
    if len(groups) < 2 * count:
        raise MismatchError(f"{match.where}: strip '{strip.name}' places its nets side by side, not interdigitated "
                            f"({order})")


def check_matches(block: Block, entries: list[list], runs: list[list[list[int]]], centres: list[int],
                  middles: list[int]):
    for match in block.matches:
        found = {net: [] for net in match.nets}
        words = set()
        sizes = {}
        for strip, row, row_runs, middle in zip(block.strips, entries, runs, middles):
            units = _units(match, strip, row, row_runs, centres, middle)
            if not any(unit.net for unit in units):
                continue
            words.add("segments" if strip.polarity == "r" else "gates")
            sizes[(strip.kind, strip.w, strip.l)] = strip.name
            for unit in units:
                if unit.net:
                    found[unit.net].append(unit)
            if match.dummy:
                _check_dummies(match, strip, units)
            if match.order == "interdigitated":
                _check_interleave(match, strip, units)

        # compare sizes and counts
        if len(sizes) > 1:
            raise MismatchError(f"{match.where}: the matched nets lie on strips of unequal kind or size "
                                f"({', '.join(sorted(sizes.values()))})")
        what = " or ".join(sorted(words)) or "gates or segments"
        counts = {net: len(units) for net, units in found.items()}
        first = match.nets[0]
        for net in match.nets[1:]:
            if counts[net] != counts[first]:
                raise MismatchError(f"{match.where}: the counts of {what} differ ({first} {counts[first]}, "
                                    f"{net} {counts[net]})")
        if not counts[first]:
            raise MismatchError(f"{match.where}: the matched nets have no {what} in block '{block.name}'")
        if match.order != "centroid":
            continue

        # compare centroids, in nm summed over the equal counts
        for axis, (low, high) in (("x", ("left of", "right of")), ("y", ("below", "above"))):
            sums = {net: sum(getattr(unit, axis) for unit in units) for net, units in found.items()}
            for net in match.nets[1:]:
                shift = (sums[first] - sums[net]) / counts[first]
                if shift:
                    raise MismatchError(f"{match.where}: the centroid of {first} lies {abs(shift) / 1000:.3f} µm "
                                        f"{high if shift > 0 else low} the centroid of {net}")
