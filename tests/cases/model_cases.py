"""Block-simulation outputs with known answers for the model bench's measurements."""

import numpy as np

from synthetic import UNITS

UNIT_CURRENT = 0.5e-6


def tap_current_lines(scale=1.0, sign=-1.0):
    """Tap currents as the taps deck echoes them, on the nominal trim law."""
    lines = ["Circuit: * captap model bench: tap currents at the 32 codes"]
    for code in range(32):
        for tap in range(6):
            current = sign * scale * UNITS[tap] * UNIT_CURRENT * (0.92 + 0.005 * code)
            lines.append(f"tap_current {tap} {code} {current:.6E}")
    return "\n".join(lines) + "\n"


def first_order(time, edge, tau):
    return np.where(time > edge, 1 - np.exp(-np.clip(time - edge, 0, None) / tau), 0.0)


def ramp(time, edge, duration):
    return np.clip((time - edge) / duration, 0.0, 1.0)


def tia_table(transimpedance=1600.0, offset=-2e-3, common=0.5, tau=2e-9, slew_ns=10e-9, vdd=1.2):
    """Output of the tia deck: a full-scale step up at 225 ns and down at 425 ns as a
    linear ramp over slew_ns, then taps 0 and 5 up at 1025 ns and down at 1225 ns with
    time constant tau. The taps sit at code 16."""
    time = np.arange(0, 1420e-9, 0.05e-9)
    clock = np.where(((time / 50e-9) % 1.0) < 0.5, vdd, 0.0)
    total = UNITS.sum() * UNIT_CURRENT
    small = (UNITS[0] + UNITS[5]) * UNIT_CURRENT
    swing = 2 * transimpedance * total
    step = 2 * transimpedance * small
    vout = (offset - transimpedance * total
            + swing * (ramp(time, 225e-9, slew_ns) - ramp(time, 425e-9, slew_ns))
            + step * (first_order(time, 1025e-9, tau) - first_order(time, 1225e-9, tau)))
    return {"time": time, "vout": vout, "common": np.full_like(time, common), "clock": clock}
