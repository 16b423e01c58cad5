# Match lines

from bondpitch.stick.model import Block, Contact, Gate, Match

ORDERS = ("interdigitated", "centroid")
OPTIONS = ("dummy", "by")
USAGE = "expected 'match NET NET ... interdigitated|centroid [dummy=NET] [by=diffusion]'"


def read_match(reader, block: Block, words: list[str]):
    # split options from names
    options = {}
    names = []
    for word in words[1:]:
        key, sep, value = word.partition("=")
        if not sep:
            names.append(word)
            continue
        if key not in OPTIONS:
            reader.fail(f"bad match option '{word}' ({USAGE})")
        if key in options:
            reader.fail(f"option '{key}' given twice")
        options[key] = value

    # take the order from the last name
    if not names:
        reader.fail(USAGE)
    order = names.pop()
    if order not in ORDERS:
        reader.fail(f"match order '{order}' is not {' or '.join(ORDERS)} ({USAGE})")
    if len(names) < 2:
        reader.fail(f"a match names at least two nets ({USAGE})")
    nets = tuple(reader.net(name) for name in names)
    for net in nets:
        if nets.count(net) > 1:
            reader.fail(f"net '{net}' is named twice in one match")
        if any(net in other.nets for other in block.matches):
            reader.fail(f"net '{net}' is matched twice in block '{block.name}'")

    dummy = None
    if "dummy" in options:
        dummy = reader.net(options["dummy"])
        if dummy in nets:
            reader.fail(f"dummy net '{dummy}' is also a matched net")

    # count gates by their diffusions alone, for devices that share one gate net such as a mirror
    by = options.get("by")
    if by is not None and by != "diffusion":
        reader.fail(f"match option 'by={by}' is not by=diffusion ({USAGE})")
    block.matches.append(Match(nets, order, dummy, reader.line, reader.path, by))


def check_matches(reader, block: Block):
    # find every named net on a gate, a diffusion or a head
    found = {entry.net for row in block.rows.values() for entry in row.entries if isinstance(entry, (Contact, Gate))}
    for match in block.matches:
        for net in match.nets + ((match.dummy,) if match.dummy else ()):
            if net not in found:
                reader.fail(f"matched net '{net}' is in no row of block '{block.name}'", match.line)
