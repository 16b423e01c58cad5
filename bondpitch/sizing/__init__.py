# Sizing front end

from bondpitch.sizing.model import (
    Mos,
    NoiseMargins,
    SizingError,
    drain_current_n,
    drain_current_p,
    gain_at_threshold,
    leakage_ratio,
    noise_margins,
    short_circuit_charge,
    subthreshold_current,
    switching_threshold,
    t_phl,
    t_plh,
    thermal_voltage,
    vtc,
    vtc_curve,
)
