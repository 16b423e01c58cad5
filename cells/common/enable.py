# Enable into iovdd

import hdl21 as h

from .devices import hv_nmos, hv_pmos, lv_nmos, lv_pmos
from .level_shift import bp_ls_up
from .vdd_ok import bp_vdd_ok

SIGNALS = ("en_b", "en_q", "en_qb", "lost", "ok", "lost_q", "en_h", "en_hb", "nand_mid")


def add_enable(module: h.Module, nand: float, drive_p: float, drive_n: float) -> None:
    # add the signals that the module does not declare itself
    nets = {name: getattr(module, name, None) or module.add(h.Signal(name=name)) for name in SIGNALS}
    iovdd, iovss, vdd, vss, en = (getattr(module, name) for name in ("iovdd", "iovss", "vdd", "vss", "en"))

    # invert en in the core domain
    module.add(lv_pmos(0.5)(d=nets["en_b"], g=en, s=vdd, b=vdd), name="en_inv_p")
    module.add(lv_nmos(0.3)(d=nets["en_b"], g=en, s=vss, b=iovss), name="en_inv_n")

    # shift up and watch vdd
    module.add(bp_ls_up(iovdd=iovdd, iovss=iovss, en=en, en_b=nets["en_b"], reset=nets["lost_q"], q=nets["en_q"],
                        q_b=nets["en_qb"]), name="shift")
    module.add(bp_vdd_ok(iovdd=iovdd, iovss=iovss, vdd=vdd, arm_b=nets["en_hb"], lost=nets["lost"], ok=nets["ok"],
                         lost_q=nets["lost_q"]), name="detect")

    # en_hb = not (en_q and ok), and en_h its inverse
    module.add(hv_pmos(nand)(d=nets["en_hb"], g=nets["en_q"], s=iovdd, b=iovdd), name="nand_p_q")
    module.add(hv_pmos(nand)(d=nets["en_hb"], g=nets["ok"], s=iovdd, b=iovdd), name="nand_p_ok")
    module.add(hv_nmos(nand)(d=nets["en_hb"], g=nets["en_q"], s=nets["nand_mid"], b=iovss), name="nand_n_q")
    module.add(hv_nmos(nand)(d=nets["nand_mid"], g=nets["ok"], s=iovss, b=iovss), name="nand_n_ok")
    module.add(hv_pmos(drive_p)(d=nets["en_h"], g=nets["en_hb"], s=iovdd, b=iovdd), name="drive_p")
    module.add(hv_nmos(drive_n)(d=nets["en_h"], g=nets["en_hb"], s=iovss, b=iovss), name="drive_n")
