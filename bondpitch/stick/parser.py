# Stick file parser

import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

from bondpitch.stick.model import (
    BIPOLAR_KINDS,
    KINDS,
    MOS_KINDS,
    RESISTOR_KINDS,
    Block,
    Centroid,
    Comb,
    Contact,
    Empty,
    Gate,
    Match,
    Plain,
    Row,
    StickCell,
    Strip,
    Track,
)
from bondpitch.stick.caps import check_caps
from bondpitch.stick.matched import check_matches, read_match

NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
TRACK_LAYERS = ("m1", "m2")
COMB_SIDES = ("left", "right")


class StickError(ValueError):
    pass


class _Reader:
    def __init__(self, path: str):
        self.path = path
        self.line = 0
        self.within: tuple[Path, ...] = ()

    def fail(self, message: str, line: int | None = None):
        raise StickError(f"{self.path}:{self.line if line is None else line}: {message}")

    def net(self, text: str) -> str:
        if not NET.match(text):
            self.fail(f"net name '{text}' is not an identifier")
        return text

    def microns(self, text: str, what: str) -> int:
        try:
            value = Decimal(text)
        except InvalidOperation:
            self.fail(f"bad {what} '{text}'")
        nanometres = value * 1000
        if nanometres != nanometres.to_integral_value():
            self.fail(f"{what} '{text}' is finer than 1 nm")
        return int(nanometres)

    def size(self, text: str, what: str) -> int:
        if not text.endswith("u"):
            if re.match(r"[0-9.]+$", text):
                self.fail(f"{what} '{text}' has no unit (write {text}u)")
            self.fail(f"bad {what} '{text}'")
        value = self.microns(text[:-1], what)
        if value <= 0:
            self.fail(f"bad {what} '{text}': must be positive")
        return value


def parse_stick(path: str | Path, within: tuple[Path, ...] = ()) -> StickCell:
    path = Path(path)
    if not path.is_file():
        raise StickError(f"{path}: no such stick file")
    return parse_text(path.read_text(), str(path), within + (path.resolve(),))


def parse_text(text: str, path: str = "<stick>", within: tuple[Path, ...] = ()) -> StickCell:
    reader = _Reader(path)
    reader.within = within
    cell = None
    block = None

    for number, raw in enumerate(text.splitlines(), start=1):
        reader.line = number
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()

        # cell header
        if words[0] == "cell":
            if cell is not None:
                reader.fail("second cell line")
            if len(words) != 2:
                reader.fail("expected 'cell NAME'")
            cell = StickCell(reader.net(words[1]), path=path)
            continue
        if cell is None:
            reader.fail("file must start with a cell line")

        # block header
        if words[0] == "block":
            if len(words) != 5 or words[2] != "at":
                reader.fail("expected 'block NAME at X Y'")
            name = reader.net(words[1])
            if any(other.name == name for other in cell.blocks):
                reader.fail(f"block '{name}' defined twice")
            block = Block(name, reader.microns(words[3], "x"), reader.microns(words[4], "y"), line=number)
            cell.blocks.append(block)
            continue
        # sub-block from another stick file
        if words[0] == "use":
            cell.blocks += _use(reader, cell, words)
            block = None
            continue
        if block is None:
            reader.fail(f"'{words[0]}' outside a block")

        if words[0] == "strip":
            _strip(reader, block, words)
        elif words[0] == "track":
            _track(reader, block, words)
        elif words[0] == "comb":
            _comb(reader, block, words)
        elif words[0] == "match":
            read_match(reader, block, words)
        elif words[0] == "centroid":
            _centroid(reader, block, words)
        elif words[0].endswith(":") or ":" in words[0]:
            _row(reader, block, line)
        else:
            reader.fail(f"unknown statement '{words[0]}'")

    if cell is None:
        raise StickError(f"{path}: no cell line")
    if not cell.blocks:
        raise StickError(f"{path}: cell '{cell.name}' has no block")
    for block in cell.blocks:
        _check_block(reader, block)
    return cell


def _strip(reader: _Reader, block: Block, words: list[str]):
    if len(words) < 3:
        reader.fail("expected 'strip NAME KIND w=..u l=..u'")
    name = reader.net(words[1])
    kind = words[2]
    if kind not in KINDS:
        reader.fail(f"unknown strip kind '{kind}' (known: {', '.join(KINDS)})")
    if any(strip.name == name for strip in block.strips):
        reader.fail(f"strip '{name}' defined twice in block '{block.name}'")
    # keep a pnp array alone in its block, since its base well and collector ring enclose the block
    if block.strips and (kind in BIPOLAR_KINDS or any(strip.kind in BIPOLAR_KINDS for strip in block.strips)):
        reader.fail(f"a {BIPOLAR_KINDS[0]} strip must be the only strip of its block '{block.name}'")

    # read options
    options = {}
    for word in words[3:]:
        key, sep, value = word.partition("=")
        if not sep or key not in ("w", "l", "well", "head", "base"):
            reader.fail(f"bad strip option '{word}'")
        if key in options:
            reader.fail(f"option '{key}' given twice")
        options[key] = value
    needed = ("w", "l", "base") if kind in BIPOLAR_KINDS else ("w", "l")
    for key in needed:
        if key not in options:
            reader.fail(f"strip '{name}' has no {key}=")

    # check the well net
    well = None
    if "well" in options:
        if not kind.endswith("pmos"):
            reader.fail(f"well= is only allowed on a PMOS strip, not on {kind}")
        well = reader.net(options["well"])
    elif kind in MOS_KINDS and kind.endswith("pmos"):
        well = "iovdd" if kind.startswith("hv_") else "vdd"

    # take the base net as the well net of a pnp array
    if "base" in options:
        if kind not in BIPOLAR_KINDS:
            reader.fail(f"base= is only allowed on a {BIPOLAR_KINDS[0]} strip, not on {kind}")
        well = reader.net(options["base"])

    # check the resistor head metal
    head = None
    if "head" in options:
        if kind not in RESISTOR_KINDS:
            reader.fail(f"head= is only allowed on a resistor strip, not on {kind}")
        head = reader.size(options["head"], "head width")

    width = reader.size(options["w"], "width")
    length = reader.size(options["l"], "length")
    block.strips.append(Strip(name, kind, width, length, well, reader.line, head))


def _track(reader: _Reader, block: Block, words: list[str]):
    if len(words) != 4:
        reader.fail("expected 'track LAYER INDEX NET'")
    if words[1] not in TRACK_LAYERS:
        reader.fail(f"unknown track layer '{words[1]}'")
    if not words[2].isdigit():
        reader.fail(f"bad track index '{words[2]}'")
    block.tracks.append(Track(words[1], int(words[2]), reader.net(words[3]), reader.line))


def _comb(reader: _Reader, block: Block, words: list[str]):
    if len(words) != 3:
        reader.fail("expected 'comb NET left|right'")
    net = reader.net(words[1])
    if words[2] not in COMB_SIDES:
        reader.fail(f"comb side '{words[2]}' is not left or right")
    if any(comb.net == net for comb in block.combs):
        reader.fail(f"net '{net}' is combed twice in block '{block.name}'")
    block.combs.append(Comb(net, words[2], reader.line))


def _centroid(reader: _Reader, block: Block, words: list[str]):
    if len(words) < 3:
        reader.fail("expected 'centroid NET NET ...'")
    nets = tuple(reader.net(word) for word in words[1:])
    if len(set(nets)) != len(nets):
        reader.fail("a centroid line names a net twice")
    block.centroids.append(Centroid(nets, reader.line))


def _tokens(reader: _Reader, text: str) -> list[str]:
    tokens = []
    position = 0
    while position < len(text):
        char = text[position]
        if char.isspace():
            position += 1
        elif char == "|":
            tokens.append("|")
            position += 1
        elif char == "[":
            end = text.find("]", position)
            other = text.find("[", position + 1)
            if end < 0 or 0 <= other < end:
                reader.fail("unbalanced brackets: '[' without ']'")
            tokens.append("[" + text[position + 1 : end].strip() + "]")
            position = end + 1
        elif char == "]":
            reader.fail("unbalanced brackets: ']' without '['")
        else:
            end = position
            while end < len(text) and not text[end].isspace() and text[end] not in "|[]":
                end += 1
            tokens.append(text[position:end])
            position = end
    return tokens


REPEAT = re.compile(r"\{([^{}]*)\}\s*\*\s*(\d+)")


def _expand(reader: _Reader, text: str) -> str:
    # write out each repeated group, {a [g] b}*3
    def repeat(match):
        count = int(match.group(2))
        if count < 1:
            reader.fail(f"repeat count {count} is not positive")
        return " ".join([match.group(1)] * count)

    expanded = REPEAT.sub(repeat, text)
    if "{" in expanded or "}" in expanded:
        reader.fail("unbalanced braces or a group without '*N'")
    return expanded


def _row(reader: _Reader, block: Block, line: str):
    label, _, rest = line.partition(":")
    rest = _expand(reader, rest)
    label = label.strip()
    if not any(strip.name == label for strip in block.strips):
        reader.fail(f"row for unknown strip '{label}' in block '{block.name}'")
    if any(strip.name == label and strip.kind in BIPOLAR_KINDS for strip in block.strips):
        _unit_row(reader, block, label, rest)
        return
    if label in block.rows:
        reader.fail(f"second row for strip '{label}'")

    entries = []
    breaks = set()
    for token in _tokens(reader, rest):
        if token == "|":
            breaks.add(len(entries))
        elif token.startswith("["):
            entries.append(Gate(reader.net(token[1:-1])))
        elif token == "~":
            entries.append(Plain())
        elif token == ".":
            entries.append(Empty())
        else:
            entries.append(Contact(reader.net(token)))
    if not entries:
        reader.fail(f"row '{label}' has no columns")

    joined = []
    for index in range(len(entries) - 1):
        apart = index + 1 in breaks
        empty = isinstance(entries[index], Empty) or isinstance(entries[index + 1], Empty)
        joined.append(not apart and not empty)
    block.rows[label] = Row(label, entries, joined, reader.line)


def _unit_row(reader: _Reader, block: Block, label: str, text: str):
    # read one row of a pnp array, an emitter net or '.' for each site
    entries = []
    for token in _tokens(reader, text):
        if token == ".":
            entries.append(Empty())
        elif token == "|" or token == "~" or token.startswith("["):
            reader.fail(f"a {BIPOLAR_KINDS[0]} row holds emitter nets and '.', not '{token}'")
        else:
            entries.append(Contact(reader.net(token)))
    if not entries:
        reader.fail(f"row '{label}' has no columns")
    if all(isinstance(entry, Empty) for entry in entries):
        reader.fail(f"row '{label}' is empty")
    block.arrays.setdefault(label, []).append(Row(label, entries, [False] * (len(entries) - 1), reader.line))


def _use(reader: _Reader, cell: StickCell, words: list[str]) -> list[Block]:
    # read 'use FILE at X Y [PORT=NET ...]', placing the file's blocks at X Y
    if len(words) < 5 or words[2] != "at":
        reader.fail("expected 'use FILE at X Y [PORT=NET ...]'")
    source = Path(reader.path).parent / words[1]
    dx, dy = reader.microns(words[3], "x"), reader.microns(words[4], "y")
    renames = {}
    for word in words[5:]:
        port, _, net = word.partition("=")
        if not net:
            reader.fail(f"expected PORT=NET, not '{word}'")
        renames[reader.net(port)] = reader.net(net)
    if not source.is_file():
        reader.fail(f"no stick file {source}")
    if source.resolve() in reader.within:
        reader.fail(f"{source.name} uses itself")
    used = parse_stick(source, reader.within)

    # rename nets and blocks, then move the blocks
    def net(name: str) -> str:
        return renames.get(name, name)

    written = [row for block in used.blocks for row in block.rows.values()]
    written += [row for block in used.blocks for found in block.arrays.values() for row in found]
    unknown = set(renames) - {entry.net for row in written for entry in row.entries if isinstance(entry, (Contact, Gate))}
    unknown -= {strip.well for block in used.blocks for strip in block.strips}
    if unknown:
        reader.fail(f"{source.name} has no net {', '.join(sorted(unknown))}")

    def renamed(row: Row) -> Row:
        entries = [type(entry)(net(entry.net)) if isinstance(entry, (Contact, Gate)) else entry for entry in row.entries]
        return Row(row.strip, entries, list(row.joined), row.line)

    blocks = []
    for block in used.blocks:
        name = f"{used.name}_{block.name}"
        if any(other.name == name for other in cell.blocks):
            reader.fail(f"block '{name}' defined twice")
        rows = {label: renamed(row) for label, row in block.rows.items()}
        arrays = {label: [renamed(row) for row in found] for label, found in block.arrays.items()}
        centroids = [Centroid(tuple(net(name) for name in centroid.nets), centroid.line) for centroid in block.centroids]
        strips = [Strip(strip.name, strip.kind, strip.w, strip.l, net(strip.well) if strip.well else None, strip.line,
                        strip.head) for strip in block.strips]
        tracks = [Track(track.layer, track.index, net(track.net), track.line) for track in block.tracks]
        combs = [Comb(net(comb.net), comb.side, comb.line) for comb in block.combs]
        matches = [Match(tuple(net(name) for name in match.nets), match.order, match.dummy and net(match.dummy),
                         match.line, match.path, match.by) for match in block.matches]
        blocks.append(Block(name, block.x + dx, block.y + dy, strips, rows, tracks, reader.line, combs, matches,
                            arrays, centroids))
    return blocks


def _check_block(reader: _Reader, block: Block):
    if not block.strips:
        reader.fail(f"block '{block.name}' has no strip", block.line)
    for strip in block.strips:
        if strip.name not in block.rows and strip.name not in block.arrays:
            reader.fail(f"strip '{strip.name}' has no row", strip.line)
    if block.centroids and not block.arrays:
        reader.fail(f"a centroid line needs a {BIPOLAR_KINDS[0]} strip in block '{block.name}'", block.centroids[0].line)
    if block.arrays and (block.combs or block.tracks):
        line = min(item.line for item in block.combs + block.tracks)
        reader.fail(f"comb and track lines are not taken in a {BIPOLAR_KINDS[0]} block", line)

    # compare column counts
    counts = {len(row.entries) for row in block.rows.values()}
    if len(counts) > 1:
        detail = ", ".join(f"{row.strip}={len(row.entries)}" for row in block.rows.values())
        first = min(row.line for row in block.rows.values())
        reader.fail(f"rows of block '{block.name}' have unequal column counts ({detail})", first)
    for label, found in block.arrays.items():
        for row in found[1:]:
            if len(row.entries) != len(found[0].entries):
                reader.fail(f"row of '{label}' has {len(row.entries)} sites, its first row {len(found[0].entries)}", row.line)

    # find a contact for every combed net
    contacts = {entry.net for row in block.rows.values() for entry in row.entries if isinstance(entry, Contact)}
    for comb in block.combs:
        if comb.net not in contacts:
            reader.fail(f"combed net '{comb.net}' has no contact in block '{block.name}'", comb.line)

    # check resistor rows
    kinds = {strip.name: strip.kind for strip in block.strips}
    for row in block.rows.values():
        if kinds[row.strip] not in MOS_KINDS and any(isinstance(entry, Gate) for entry in row.entries):
            reader.fail(f"resistor strip '{row.strip}' has a poly crossing", row.line)
        if all(isinstance(entry, Empty) for entry in row.entries):
            reader.fail(f"row '{row.strip}' is empty", row.line)
    check_caps(reader, block)
    check_matches(reader, block)
