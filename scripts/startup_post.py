"""Start-up time: from the supply at 90% until every bias line and common mode is within 1%.

A line still moving at the end of the record counts as settled only there, so the
figure is then a lower bound, longer than any limit the record was sized for.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import MeasurementError, crossings, last_exit, read_table, signoff_dir  # noqa: E402

PMOS_GATES = ["vbp", "vbpc", "vbtail", "vbcasp", "vbcmp"]
NMOS_GATES = ["vbn", "vbnc", "vbcasn", "vbout", "vbload"]
LINES = PMOS_GATES + NMOS_GATES + ["vr", "vcm", "outcm", "stagecm", "sumcm"]
BAND = 0.01
FINAL_WINDOW = 200e-9
# a line counts as settled only if it moves less than half its band over this last stretch
DRIFT_WINDOW = 1e-6
# the deck runs 10 us; a shorter record was cut
RECORD = 9.9e-6

# windows of the final levels
# A gate line must stay clear of the rail that turns its devices off, and
# clear of the other rail by less, because the PMOS cascode gate sits 0.16 V
# above ground at ss_hot.
OFF_MARGIN = 0.2
ON_MARGIN = 0.1
OUTPUT_WINDOW = 0.02
# The summing nodes settle 20 to 34 mV below vr at tt, ss_cold and ff_cold, so
# they get a wider window. A dead bias still misses it or the gates' margins.
SUMMING_WINDOW = 0.05


def final_level(table, name):
    time = table["time"]
    return float(np.mean(table[name][time > time[-1] - FINAL_WINDOW]))


def check_levels(table):
    """Refuse a record whose final levels are not an operating point.

    A dead bias leaves every line still, so only the levels tell it from a
    quick start.
    """
    supply = final_level(table, "supply")
    misses = []
    limits = [(name, OFF_MARGIN, ON_MARGIN) for name in NMOS_GATES]
    limits += [(name, ON_MARGIN, OFF_MARGIN) for name in PMOS_GATES]
    limits += [(name, OFF_MARGIN, OFF_MARGIN) for name in ["vr", "vcm"]]
    for name, above_ground, below_supply in limits:
        level = final_level(table, name)
        if level < above_ground:
            misses.append(f"{name} ends at {level:.3f} V, within {above_ground} V of ground")
        if level > supply - below_supply:
            misses.append(f"{name} ends at {level:.3f} V, within {below_supply} V of the supply")
    for name, reference, window in [("outcm", "vcm", OUTPUT_WINDOW), ("stagecm", "vcm", OUTPUT_WINDOW),
                                    ("sumcm", "vr", SUMMING_WINDOW)]:
        offset = final_level(table, name) - final_level(table, reference)
        if abs(offset) > window:
            misses.append(f"{name} ends {1e3 * offset:.1f} mV from {reference}")
    if misses:
        raise MeasurementError("no operating point: " + "; ".join(misses))


def startup_time(table, lines=LINES):
    time = table["time"]
    supply = table["supply"]
    final_supply = final_level(table, "supply")
    ninety = crossings(time, supply, 0.9 * final_supply, +1)
    if len(ninety) == 0:
        raise MeasurementError("the supply never reaches 90%")
    start = float(ninety[0])

    worst, slowest = 0.0, None
    for name in lines:
        value = table[name]
        final = final_level(table, name)
        earlier = float(np.mean(value[(time > time[-1] - DRIFT_WINDOW - FINAL_WINDOW) & (time <= time[-1] - DRIFT_WINDOW)]))
        if abs(final - earlier) > 0.5 * BAND * abs(final):
            settled = time[-1]
        else:
            settled = last_exit(time, value, final, BAND * abs(final), start, time[-1] - FINAL_WINDOW)
        if settled - start >= worst:
            worst, slowest = settled - start, name
    return worst, slowest


def measure(path):
    table = read_table(path, ["supply"] + LINES)
    if table["time"][-1] < RECORD:
        raise MeasurementError(f"the record ends at {1e6 * table['time'][-1]:.3g} us, before {1e6 * RECORD:.3g} us")
    check_levels(table)
    return startup_time(table)


def main():
    try:
        worst, slowest = measure(os.path.join(signoff_dir(), "startup.dat"))
    except MeasurementError as error:
        print(f"startup_post: {error}")
        return 1
    print(f"slowest line: {slowest}")
    print(f"startup_us = {1e6 * worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
