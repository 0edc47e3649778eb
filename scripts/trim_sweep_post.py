"""Trim steps over codes 0 to 31 and the error at code 16 of taps of 16, 79 and 156 units."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from points import read_points, report_all  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

UNITS = [16, 79, 156]
UNIT_CURRENT = 0.5e-6
CODES = 32
CENTRE = 16


def measure(path):
    rows = read_points(path, ["trim_code"] + [f"tap{units}" for units in UNITS], count=CODES)
    if np.any(rows["trim_code"] != np.arange(CODES)):
        raise MeasurementError("the rows are not codes 0 to 31 in order")
    steps, errors = [], []
    for units in UNITS:
        current = rows[f"tap{units}"]
        if np.any(current <= 0):
            raise MeasurementError(f"the {units}-unit tap sends no current into ical")
        # steps in % of the current at the centre code
        steps.append(100 * np.diff(current) / current[CENTRE])
        errors.append(abs(current[CENTRE] / (units * UNIT_CURRENT) - 1))
    steps = np.concatenate(steps)
    return {"step_min_pct": float(np.min(steps)), "step_max_pct": float(np.max(steps)),
            "code16_error_pct": 100 * max(errors)}


def main():
    return report_all("trim_sweep_post", measure, "trim_sweep.dat")


if __name__ == "__main__":
    sys.exit(main())
