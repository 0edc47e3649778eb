"""Ringing of the stage after a kick at its pins, against the kick's early response."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import MeasurementError, read_table, report  # noqa: E402

# the deck's kick, and the windows judged around it
KICK = 0.2e-6
WINDOW = 0.1e-6
LATE = 1e-6


def peak_to_peak(time, value, start):
    window = (time >= start) & (time <= start + WINDOW)
    if np.count_nonzero(window) < 20:
        raise MeasurementError(f"the record holds too few points from {start * 1e6:g} us")
    return float(np.ptp(value[window]))


def measure(path):
    table = read_table(path, ["out"], min_rows=100)
    time, out = table["time"], table["out"]
    if time[0] > KICK - WINDOW or time[-1] < KICK + LATE + WINDOW:
        raise MeasurementError("the record does not cover the rest before the kick and the late window")
    rest = peak_to_peak(time, out, KICK - WINDOW)
    early = peak_to_peak(time, out, KICK)
    late = peak_to_peak(time, out, KICK + LATE)
    if early <= 0:
        raise MeasurementError("the kick does not move the output")

    # A stage that oscillates from its operating point is judged by what it
    # does at rest as well as by what is left of the kick.
    return {
        "ring_ratio": max(rest, late) / early,
        "kick_mv": early * 1e3,
        "late_uv": late * 1e6,
        "rest_uv": rest * 1e6,
    }


def main():
    return report("lpf_ring_post", measure, "lpf_ring.dat")


if __name__ == "__main__":
    sys.exit(main())
