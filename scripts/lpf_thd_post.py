"""THD of the stage's output from a whole number of periods of a 1 kHz sine."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import MeasurementError, read_table, report  # noqa: E402

MODES = ["audio", "wide"]
# the deck's stimulus: 1 kHz, two periods after 0.5 ms of start-up
FREQUENCY = 1e3
PERIODS = 2
HARMONICS = range(2, 10)
# points a period on the uniform grid, and the fewest the record must hold
GRID = 4096
MIN_POINTS = 400


def thd_db(time, value, frequency=FREQUENCY, periods=PERIODS):
    """THD in dB from harmonics 2 to 9 over the last whole periods of the record."""
    span = periods / frequency
    stop = time[-1]
    start = stop - span
    if start < time[0] or start <= 0:
        raise MeasurementError("the record is shorter than the periods to analyse")
    inside = np.count_nonzero(time >= start)
    if inside < MIN_POINTS * periods:
        raise MeasurementError(f"only {inside} points in the analysed periods")
    grid = start + np.arange(GRID * periods) * span / (GRID * periods)
    spectrum = np.fft.rfft(np.interp(grid, time, value))
    fundamental = abs(spectrum[periods])
    if fundamental == 0:
        raise MeasurementError("no fundamental")
    distortion = sum(abs(spectrum[k * periods]) ** 2 for k in HARMONICS)
    return 10 * np.log10(distortion / fundamental**2)


def measure(folder):
    figures = {}
    for mode in MODES:
        table = read_table(os.path.join(folder, f"lpf_thd_{mode}.dat"), ["out"], min_rows=100)
        figures[f"thd_{mode}_db"] = thd_db(table["time"], table["out"])
    return {"thd_db": max(figures.values()), **figures}


def main():
    return report("lpf_thd_post", measure)


if __name__ == "__main__":
    sys.exit(main())
