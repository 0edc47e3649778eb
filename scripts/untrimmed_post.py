"""Six taps at trim code 16 before any trim: weight error, distance from their branches and notch."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fir import UNITS, notch_db, tap_error_pct  # noqa: E402
from points import read_points, report_all  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

# the branch each tap meets in calibration
BRANCHES = ["branch16", "branch79", "branch156", "branch156", "branch79", "branch16"]


def measure(path):
    names = [f"tap{index}" for index in range(len(UNITS))]
    rows = read_points(path, names + sorted(set(BRANCHES)), count=1)
    taps = np.array([float(rows[name][0]) for name in names])
    branches = np.array([float(rows[name][0]) for name in BRANCHES])
    if np.any(taps <= 0) or np.any(branches <= 0):
        raise MeasurementError("a tap or a branch carries no current")
    return {"tap_error_pct": tap_error_pct(taps),
            "ratio_error_pct": 100 * float(np.max(np.abs(taps / branches - 1))),
            "notch_db": notch_db(taps)}


def main():
    return report_all("untrimmed_post", measure, "untrimmed.dat")


if __name__ == "__main__":
    sys.exit(main())
