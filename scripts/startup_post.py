"""Start-up time: from the supply at 90% until every bias line and common mode is within 1%.

A line still moving at the end of the record counts as settled only there, so the
figure is then a lower bound, longer than any limit the record was sized for.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import MeasurementError, crossings, last_exit, read_table, signoff_dir  # noqa: E402

LINES = ["vbp", "vbpc", "vbn", "vbnc", "vbtail", "vbcasp", "vbcasn", "vbout", "vbcmp", "vr", "vcm",
         "outcm", "sumcm"]
BAND = 0.01
FINAL_WINDOW = 200e-9
# a line counts as settled only if it moves less than half its band over this last stretch
DRIFT_WINDOW = 1e-6


def startup_time(table, lines=LINES):
    time = table["time"]
    supply = table["supply"]
    final_supply = float(np.mean(supply[time > time[-1] - FINAL_WINDOW]))
    ninety = crossings(time, supply, 0.9 * final_supply, +1)
    if len(ninety) == 0:
        raise MeasurementError("the supply never reaches 90%")
    start = float(ninety[0])

    worst, slowest = 0.0, None
    for name in lines:
        value = table[name]
        final = float(np.mean(value[time > time[-1] - FINAL_WINDOW]))
        earlier = float(np.mean(value[(time > time[-1] - DRIFT_WINDOW - FINAL_WINDOW) & (time <= time[-1] - DRIFT_WINDOW)]))
        if abs(final - earlier) > 0.5 * BAND * abs(final):
            settled = time[-1]
        else:
            settled = last_exit(time, value, final, BAND * abs(final), start, time[-1] - FINAL_WINDOW)
        if settled - start >= worst:
            worst, slowest = settled - start, name
    return worst, slowest


def main():
    try:
        table = read_table(os.path.join(signoff_dir(), "startup.dat"), ["supply"] + LINES)
        worst, slowest = startup_time(table)
    except MeasurementError as error:
        print(f"startup_post: {error}")
        return 1
    print(f"slowest line: {slowest}")
    print(f"startup_us = {1e6 * worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
