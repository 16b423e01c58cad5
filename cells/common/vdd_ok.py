# Vdd-present detector

import hdl21 as h

from .devices import hv_nmos, hv_pmos

SENSE_WIDTH = 0.3
PULL_LENGTH = 4.0
KEEP_HIGH_LENGTH = 5.0
KEEP_LOW_LENGTH = 10.0


@h.module
class bp_vdd_ok:
    iovdd, iovss = h.Ports(2)
    vdd, arm_b = h.Inputs(2)
    lost, ok = h.Outputs(2)
    keep_mid = h.Signal()

    # Sense vdd
    sense = hv_nmos(SENSE_WIDTH, length=0.45)(d=lost, g=vdd, s=iovss, b=iovss)

    # Weak pull-up, armed only while the shifter output is high
    pull = hv_pmos(0.3, length=PULL_LENGTH)(d=lost, g=arm_b, s=iovdd, b=iovdd)

    # Keepers on both sides
    # The pull-down keeper resolves lost to a rail after a fast iovdd ramp, where it would otherwise float near 1 V and draw crowbar current in the inverter.
    keep_high = hv_pmos(0.3, length=KEEP_HIGH_LENGTH)(d=lost, g=ok, s=iovdd, b=iovdd)
    keep_low = hv_nmos(0.3, length=KEEP_LOW_LENGTH)(d=lost, g=ok, s=keep_mid, b=iovss)
    keep_low_foot = hv_nmos(0.3, length=KEEP_LOW_LENGTH)(d=keep_mid, g=ok, s=iovss, b=iovss)

    # Output inverter
    invert_p = hv_pmos(0.5)(d=ok, g=lost, s=iovdd, b=iovdd)
    invert_n = hv_nmos(0.5)(d=ok, g=lost, s=iovss, b=iovss)
