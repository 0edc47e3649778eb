"""Block-simulation outputs with known answers for the model bench's measurements."""

import numpy as np

from synthetic import UNITS

UNIT_CURRENT = 0.5e-6


def tap_sweep_records(scale=1.0, sign=-1.0, order=None, vdd=1.2):
    """The taps deck's records on the nominal trim law, one a code in the given order."""
    names = ["v(vdd)"] + [f"v(tl{bit})" for bit in range(5)] + [f"i(vm{tap})" for tap in range(6)]
    lines = []
    for code in (range(32) if order is None else order):
        trims = [vdd * ((code >> bit) & 1) for bit in range(5)]
        currents = [sign * scale * UNITS[tap] * UNIT_CURRENT * (0.92 + 0.005 * code) for tap in range(6)]
        lines.append(" ".join(f"{name:<16}" for name in names))
        lines.append(" ".join(f"{value: .8e}" for value in [vdd, *trims, *currents]))
    return "\n".join(lines) + "\n"


def first_order(time, edge, tau):
    return np.where(time > edge, 1 - np.exp(-np.clip(time - edge, 0, None) / tau), 0.0)


def ramp(time, edge, duration):
    return np.clip((time - edge) / duration, 0.0, 1.0)


def tia_table(transimpedance=1600.0, offset=-2e-3, common=0.5, tau=2e-9, medium_ns=4e-9, full_ns=10e-9, vdd=1.2):
    """Output of the tia deck with its taps at code 16: every tap up at 125 ns and down
    at 225 ns as a ramp over full_ns, tap 2 alone at 325 ns and 425 ns as a ramp over
    medium_ns, then taps 0 and 5 at 525 ns and 625 ns with time constant tau."""
    time = np.arange(0, 700e-9, 0.05e-9)
    clock = np.where(((time / 50e-9) % 1.0) < 0.5, vdd, 0.0)

    def swing(units):
        return 2 * transimpedance * units * UNIT_CURRENT

    vout = (offset - swing(UNITS.sum()) / 2
            + swing(UNITS.sum()) * (ramp(time, 125e-9, full_ns) - ramp(time, 225e-9, full_ns))
            + swing(UNITS[2]) * (ramp(time, 325e-9, medium_ns) - ramp(time, 425e-9, medium_ns))
            + swing(UNITS[0] + UNITS[5]) * (first_order(time, 525e-9, tau) - first_order(time, 625e-9, tau)))
    return {"time": time, "vout": vout, "common": np.full_like(time, common), "clock": clock}
