# Capacitor rows

from bondpitch.stick.model import Block, Contact, Gate


def check_caps(reader, block: Block):
    for strip in block.strips:
        if not strip.cap:
            continue
        row = block.rows[strip.name]

        # check for one plate net and one gate net
        for kind, what in ((Contact, "plate"), (Gate, "gate")):
            nets = sorted({entry.net for entry in row.entries if isinstance(entry, kind)})
            if not nets:
                reader.fail(f"capacitor strip '{strip.name}' has no {what}", row.line)
            if len(nets) > 1:
                reader.fail(f"capacitor strip '{strip.name}' has {len(nets)} {what} nets ({', '.join(nets)})", row.line)
        plate = next(entry.net for entry in row.entries if isinstance(entry, Contact))
        gate = next(entry.net for entry in row.entries if isinstance(entry, Gate))
        if plate == gate:
            reader.fail(f"capacitor strip '{strip.name}' has its gate on its plate net {plate}", row.line)

        # Tie a PMOS capacitor's well to its plate, because the device is d = s = b.
        if strip.polarity == "p":
            strip.well = plate
