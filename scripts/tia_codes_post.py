"""Summing-node split and shift and the input pair's share over the 64 codes of a tia_codes run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import MeasurementError, read_table, report, sample  # noqa: E402

CODES = 64
CODE_TIME = 100e-9
# each code is read this long after it was set
SAMPLE_AT = 95e-9
BITS = ["d0", "d1", "d2", "d3", "d4", "d5"]


def measure(path):
    table = read_table(path, ["sump", "sumn", "vr", "pair1", "pair2"] + BITS)
    time = table["time"]
    at = CODE_TIME * np.arange(CODES) + SAMPLE_AT
    if time[-1] < at[-1]:
        raise MeasurementError(f"the record ends at code {int((time[-1] - SAMPLE_AT) // CODE_TIME)} of {CODES - 1}")

    # the bits must count the codes up, d0 first
    codes = np.zeros(CODES, dtype=int)
    for weight, name in enumerate(BITS):
        level = sample(time, table[name], at)
        high = np.max(table[name])
        if high <= 0:
            raise MeasurementError(f"{name} never rises")
        codes += (level > high / 2).astype(int) << weight
    if np.any(codes != np.arange(CODES)):
        wrong = int(np.nonzero(codes != np.arange(CODES))[0][0])
        raise MeasurementError(f"the bits read code {codes[wrong]} where code {wrong} should be")

    sump, sumn, vr = (sample(time, table[name], at) for name in ["sump", "sumn", "vr"])
    pair1, pair2 = (np.abs(sample(time, table[name], at)) for name in ["pair1", "pair2"])
    if np.any(pair1 + pair2 <= 0):
        raise MeasurementError("the input pair carries no current")
    return {"sum_diff_mv": 1e3 * float(np.max(np.abs(sump - sumn))),
            "pair_min_pct": 100 * float(np.min(np.minimum(pair1, pair2) / (pair1 + pair2))),
            "sum_shift_mv": 1e3 * float(np.max(np.abs((sump + sumn) / 2 - vr)))}


def main():
    return report("tia_codes_post", measure, "tia_codes.dat")


if __name__ == "__main__":
    sys.exit(main())
