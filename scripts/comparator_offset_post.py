"""Comparator offset from the strobe at which a slow input ramp first flips the output."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import MeasurementError, crossings, midlevel, read_table, report, sample  # noqa: E402

# the first strobes settle the latch; a flip before this time is not counted
SETTLE = 40e-9
# input read this long before a strobe
BEFORE = 1e-9
# one LSB of tap 0 is counted on 160 fF over 25 ns
INTEGRATOR = 160e-15
WINDOW = 25e-9


def measure(path):
    table = read_table(path, ["clock", "out", "vdiff"])
    time = table["time"]
    strobes = crossings(time, table["clock"], midlevel(table["clock"]), -1)
    if len(strobes) < 3:
        raise MeasurementError(f"only {len(strobes)} strobes")
    period = float(np.median(np.diff(strobes)))
    flips = crossings(time, table["out"], midlevel(table["out"]), +1)
    flips = flips[flips > SETTLE]
    if len(flips) == 0:
        raise MeasurementError("the output never rises")

    # the input at the strobe that flipped the output and at the one before, which did not
    after = strobes[strobes <= flips[0]]
    if len(after) < 2:
        raise MeasurementError("the output rises before two strobes")
    now, previous = sample(time, table["vdiff"], [after[-1] - BEFORE, after[-1] - period - BEFORE])
    offset = abs(now + previous) / 2
    return {"offset_mv": 1e3 * offset, "offset_na": 1e9 * offset * INTEGRATOR / WINDOW}


def main():
    return report("comparator_offset_post", measure, "comparator_offset.dat")


if __name__ == "__main__":
    sys.exit(main())
