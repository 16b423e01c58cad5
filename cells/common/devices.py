# Kit device helpers

from decimal import Decimal

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.primitives import primitives as kit


def _micro(value):
    return Decimal(str(value)) * µ


def _mos(device, finger: float, length: float, fingers: int):
    # check the stick compactor limits
    width = Decimal(str(finger))
    if not Decimal("0.3") <= width <= 10 or width % Decimal("0.01") != 0:
        raise ValueError(f"finger width {finger} um is off the 0.01 um grid or outside 0.3 to 10 um")
    total = width * fingers
    return device(w=total * µ, l=_micro(length), ng=fingers, m=1)


def hv_nmos(finger: float, length: float = 0.45, fingers: int = 1):
    return _mos(kit.HV_NMOS, finger, length, fingers)


def hv_pmos(finger: float, length: float = 0.45, fingers: int = 1):
    return _mos(kit.HV_PMOS, finger, length, fingers)


def lv_nmos(finger: float, length: float = 0.13, fingers: int = 1):
    return _mos(kit.LV_NMOS, finger, length, fingers)


def lv_pmos(finger: float, length: float = 0.13, fingers: int = 1):
    return _mos(kit.LV_PMOS, finger, length, fingers)


def rppd(width: float, length: float, segments: int = 1):
    return kit.RPPD(w=_micro(width), l=_micro(length), m=segments)


def _cap(device, finger: float, length: float, fingers: int, shortest: str):
    # check the gate length of a MOS capacitor
    gate = Decimal(str(length))
    if not Decimal(shortest) <= gate <= 10:
        raise ValueError(f"capacitor gate length {length} um is outside {shortest} to 10 um")
    return _mos(device, finger, length, fingers)


def hv_ncap(finger: float, length: float, fingers: int = 1):
    return _cap(kit.HV_NMOS, finger, length, fingers, "0.45")


def hv_pcap(finger: float, length: float, fingers: int = 1):
    return _cap(kit.HV_PMOS, finger, length, fingers, "0.4")


def pnp_mpa(width: float, length: float, count: int = 1):
    # Keep the 1 x 2 um emitter, because the kit's model takes only its area a (default 2p) and ignores w and l.
    if Decimal(str(width)) != 1 or Decimal(str(length)) != 2:
        raise ValueError(f"pnpMPA emitter {width} x {length} um would simulate as 1 x 2 um; use 1 x 2 um units")
    return kit.PNPMPA(w=_micro(width), l=_micro(length), m=count)


def bias_unit():
    # one unit gate of the bias line, 50 uA at a 1.2 V drain
    return hv_nmos(5.0, length=2.0, fingers=2)


def rppd_chain(module, name: str, start: str, end: str, segments: int, width: float, length: float) -> None:
    # add one resistor as a chain of segments from start to end, the inner nodes named after the chain
    nodes = [getattr(module, start)]
    for index in range(1, segments):
        nodes.append(module.add(h.Signal(name=f"{name}_{index}")))
    nodes.append(getattr(module, end))
    for index in range(segments):
        resistor = rppd(width, length)(p=nodes[index], n=nodes[index + 1], b=module.iovss)
        module.add(resistor, name=f"r_{name}_{index}")
