# Enable up-shifter

import hdl21 as h

from .devices import hv_nmos, hv_pmos


@h.module
class bp_ls_up:
    iovdd, iovss = h.Ports(2)
    en, en_b, reset = h.Inputs(3)
    q, q_b = h.Outputs(2)

    # Input pair, driven from the 1.2 V domain
    set_pull = hv_nmos(2.0, fingers=2)(d=q_b, g=en, s=iovss, b=iovss)
    clear_pull = hv_nmos(2.0, fingers=2)(d=q, g=en_b, s=iovss, b=iovss)

    # Cross-coupled loads
    # Long and narrow so that the input pair wins with 1.08 V of gate drive at ss -40 C.
    load = hv_pmos(0.3, length=2.0)(d=q, g=q_b, s=iovdd, b=iovdd)
    load_b = hv_pmos(0.3, length=2.0)(d=q_b, g=q, s=iovdd, b=iovdd)

    # Cross-coupled pull-downs
    # These make the pair a full latch, so that neither output floats when both inputs are low with vdd absent.
    hold = hv_nmos(0.3, length=1.0)(d=q, g=q_b, s=iovss, b=iovss)
    hold_b = hv_nmos(0.3, length=1.0)(d=q_b, g=q, s=iovss, b=iovss)

    # Reset from the vdd-present detector
    reset_pull = hv_nmos(1.0)(d=q, g=reset, s=iovss, b=iovss)
