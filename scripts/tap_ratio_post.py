"""Each tap at trim code 16 against the reference branch it meets in calibration."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from points import read_points, report_all  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

UNITS = [16, 79, 156]


def measure(path):
    rows = read_points(path, [f"tap{units}" for units in UNITS] + [f"vr{units}" for units in UNITS], count=1)
    errors = []
    for units in UNITS:
        tap = float(rows[f"tap{units}"][0])
        # vr's line returns the branch's current less the tap's
        branch = tap + float(rows[f"vr{units}"][0])
        if tap <= 0 or branch <= 0:
            raise MeasurementError(f"the {units}-unit tap or its branch carries no current")
        errors.append(100 * abs(tap / branch - 1))
    # one figure a tap
    return {"ratio_error_pct": errors}


def main():
    return report_all("tap_ratio_post", measure, "tap_ratio.dat")


if __name__ == "__main__":
    sys.exit(main())
