"""Open-loop differential DC gain of the amplifier at each code of an ota_gain run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from points import read_points, report_all  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

CODES = [0, 42, 63]


def measure(path):
    rows = read_points(path, ["code", "out_re", "out_im", "sum_re", "sum_im"])
    if sorted(set(rows["code"])) != CODES:
        raise MeasurementError(f"codes {sorted(set(rows['code']))} instead of {CODES}")
    out = rows["out_re"] + 1j * rows["out_im"]
    error = rows["sum_re"] + 1j * rows["sum_im"]
    if np.any(np.abs(error) == 0):
        raise MeasurementError("the summing nodes do not move")
    gain = 20 * np.log10(np.abs(out / error))
    # one figure a code, the mean over its frequencies
    return {"dc_gain_db": [float(np.mean(gain[rows["code"] == code])) for code in CODES]}


def main():
    return report_all("ota_gain_post", measure, "ota_gain.dat")


if __name__ == "__main__":
    sys.exit(main())
