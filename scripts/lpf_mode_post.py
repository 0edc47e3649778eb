"""Output excursion and settling of the stage at its mode changes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import MeasurementError, last_exit, read_table, report  # noqa: E402

# the deck's mode edges, and the time each change is given to settle
EDGES = [10e-6, 40e-6]
WINDOW = 25e-6
BAND = 1e-3


def mode_change(time, value, edge):
    """Largest excursion from the level before the edge, and settling time into 1 mV of the new level."""
    if edge - 1e-6 < time[0] or edge + WINDOW > time[-1]:
        raise MeasurementError(f"the record does not cover the mode change at {edge * 1e6:g} us")
    before = float(np.interp(edge - 0.1e-6, time, value))
    after = float(np.interp(edge + WINDOW, time, value))
    window = (time >= edge) & (time <= edge + WINDOW)
    excursion = float(np.max(np.abs(value[window] - before)))
    settled = last_exit(time, value, after, BAND, edge, edge + WINDOW)
    return excursion, settled - edge


def measure(path):
    table = read_table(path, ["out"], min_rows=100)
    changes = [mode_change(table["time"], table["out"], edge) for edge in EDGES]
    return {
        "mode_step_mv": max(step for step, _ in changes) * 1e3,
        "mode_settle_us": max(settle for _, settle in changes) * 1e6,
    }


def main():
    return report("lpf_mode_post", measure, "lpf_mode.dat")


if __name__ == "__main__":
    sys.exit(main())
