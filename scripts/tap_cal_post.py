"""Tap current left in the summing nodes while cal is high, in % of the current into ical."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import MeasurementError, crossings, midlevel, read_table, report  # noqa: E402

UNITS = [16, 79, 156]
TAPS = [f"{units}d{data}" for units in UNITS for data in (0, 1)]
# averages over the last two whole clock periods, so clock feedthrough cancels
PERIODS = 2


def mean_over(time, value, start):
    """Mean of value from start to the end of the record, by the trapezoid rule."""
    points = np.concatenate([[start], time[time > start]])
    value = np.interp(points, time, value)
    return float(np.sum(np.diff(points) * (value[1:] + value[:-1]) / 2) / (points[-1] - start))


def measure(path):
    names = ["clock"] + [f"{node}{tap}" for tap in TAPS for node in ("sump", "sumn", "ical")]
    table = read_table(path, names)
    time = table["time"]
    edges = crossings(time, table["clock"], midlevel(table["clock"]), +1)
    if len(edges) < PERIODS + 1:
        raise MeasurementError(f"only {len(edges)} rising clock edges")
    start = time[-1] - PERIODS * float(np.median(np.diff(edges)))

    leaks, currents = [], {}
    for tap in TAPS:
        sump, sumn, ical = (mean_over(time, table[f"{node}{tap}"], start) for node in ("sump", "sumn", "ical"))
        if ical <= 0:
            raise MeasurementError(f"tap {tap} sends no current into ical")
        leaks.append(100 * (abs(sump) + abs(sumn)) / ical)
        currents.setdefault(int(tap.split("d")[0]), []).append(ical)
    figures = {f"cal_current_ua_{units}": 1e6 * float(np.mean(currents[units])) for units in UNITS}
    figures["cal_leak_pct"] = max(leaks)
    return figures


def main():
    return report("tap_cal_post", measure, "tap_cal.dat")


if __name__ == "__main__":
    sys.exit(main())
