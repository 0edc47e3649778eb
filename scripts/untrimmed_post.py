"""Six taps at trim code 16 before any trim: weight error, distance from their branches and notch."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fir import UNITS, notch_db, tap_error_pct  # noqa: E402
from points import read_points, report_all  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

# the branch each tap meets in calibration, and the row in which it is in calibration
BRANCHES = ["vr16", "vr79", "vr156", "vr156", "vr79", "vr16"]
HALVES = [0, 0, 0, 1, 1, 1]


def currents(path):
    """Each tap's current and the current of the branch it meets, in A."""
    names = [f"tap{index}" for index in range(len(UNITS))]
    rows = read_points(path, ["second"] + names + sorted(set(BRANCHES)), count=2)
    if list(rows["second"]) != [0, 1]:
        raise MeasurementError(f"halves {list(rows['second'])} instead of 0 then 1")
    taps, branches = np.zeros(len(UNITS)), np.zeros(len(UNITS))
    for index, (branch, half) in enumerate(zip(BRANCHES, HALVES)):
        taps[index] = rows[f"tap{index}"][half]
        # the vr line returns the branch's current less the tap's
        branches[index] = taps[index] + rows[branch][half]
    if np.any(taps <= 0) or np.any(branches <= 0):
        raise MeasurementError("a tap or a branch carries no current")
    return taps, branches


def measure(path):
    taps, branches = currents(path)
    return {"tap_error_pct": tap_error_pct(taps),
            "ratio_error_pct": 100 * float(np.max(np.abs(taps / branches - 1))),
            "notch_db": notch_db(taps)}


def main():
    return report_all("untrimmed_post", measure, "untrimmed.dat")


if __name__ == "__main__":
    sys.exit(main())
