# Vdd-present detector

import hdl21 as h

from .devices import hv_nmos, hv_pmos

SENSE_WIDTH = 0.9
PULL_LENGTH = 4.0
KEEP_HIGH_LENGTH = 1.6
KEEP_LOW_LENGTH = 10.0


@h.module
class bp_vdd_ok:
    iovdd, iovss = h.Ports(2)
    vdd, arm_b = h.Inputs(2)
    lost, ok, lost_q = h.Outputs(3)
    keep_mid = h.Signal()

    # Sense vdd
    # Wide against the high keeper, so that lost falls below 1.08 V of vdd at ss -40 C while keep_high holds it
    sense = hv_nmos(SENSE_WIDTH, length=0.45)(d=lost, g=vdd, s=iovss, b=iovss)

    # Weak pull-up, armed while the gate drive is on (arm_b low)
    pull = hv_pmos(0.3, length=PULL_LENGTH)(d=lost, g=arm_b, s=iovdd, b=iovdd)

    # Keepers on both sides
    # The high keeper is stronger than the pull-up, so that it holds lost high against the sense current of the
    # falling trip once the gate drive disarms the pull-up. The falling trip then lies below the rising one, and
    # lost crosses once on a slow loss of vdd.
    # The pull-down keeper resolves lost to a rail after a fast iovdd ramp, where it would otherwise float near 1 V
    # and draw crowbar current in the inverter.
    keep_high = hv_pmos(0.3, length=KEEP_HIGH_LENGTH)(d=lost, g=ok, s=iovdd, b=iovdd)
    keep_low = hv_nmos(0.3, length=KEEP_LOW_LENGTH)(d=lost, g=ok, s=keep_mid, b=iovss)
    keep_low_foot = hv_nmos(0.3, length=KEEP_LOW_LENGTH)(d=keep_mid, g=ok, s=iovss, b=iovss)

    # Output inverter
    invert_p = hv_pmos(0.5)(d=ok, g=lost, s=iovdd, b=iovdd)
    invert_n = hv_nmos(0.5)(d=ok, g=lost, s=iovss, b=iovss)

    # lost again, from ok, for the shifters' reset
    # The reset acts only once ok has flipped and the keeper holds lost. Driven by lost itself, it lowered the
    # shifter output while lost rose and so disarmed the pull-up before the keeper took over.
    resolve_p = hv_pmos(0.5)(d=lost_q, g=ok, s=iovdd, b=iovdd)
    resolve_n = hv_nmos(0.5)(d=lost_q, g=ok, s=iovss, b=iovss)
