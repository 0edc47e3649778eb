"""Settling time of the full-scale steps of a settle run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ota_view import report_extracted  # noqa: E402
from waveforms import MeasurementError, crossings, last_exit, midlevel, read_table, sample  # noqa: E402

BAND = 0.01
# the final value is the mean over this window before the next step
FINAL_WINDOW = 5e-9


def settling_times(table):
    """Settling time to 1% of each full-scale step, from the falling clock edge that makes it."""
    time, vout = table["time"], table["vout"]
    edges = crossings(time, table["clock"], midlevel(table["clock"]), -1)
    if len(edges) < 3:
        raise MeasurementError("fewer than three falling clock edges")
    swing = np.percentile(vout, 99) - np.percentile(vout, 1)
    if swing <= 0:
        raise MeasurementError("the output never moves")

    levels = sample(time, vout, edges)
    steps = [k for k in range(len(edges) - 1) if abs(levels[k + 1] - levels[k]) > 0.5 * swing]
    if not steps:
        raise MeasurementError("no full-scale step")

    results, levels_seen = [], []
    for number, k in enumerate(steps):
        start = edges[k]
        stop = edges[steps[number + 1]] if number + 1 < len(steps) else time[-1]
        window = (time > stop - FINAL_WINDOW) & (time <= stop)
        if np.count_nonzero(window) < 2:
            raise MeasurementError("too few points before the end of a step")
        final = float(np.mean(vout[window]))
        initial = float(sample(time, vout, start)[0])
        band = BAND * abs(final - initial)
        results.append((np.sign(final - initial), last_exit(time, vout, final, band, start, stop) - start))
        levels_seen.append((initial, final, band))

    # each step must come back to where the one before started, or a tap that
    # missed an edge would pass for a fast step
    for (initial, _, band), (_, final, _) in zip(levels_seen, levels_seen[1:]):
        if abs(final - initial) > band:
            raise MeasurementError("a step does not return to the level the previous step started from")
    return results


def measure(folder):
    results = settling_times(read_table(os.path.join(folder, "settle.dat"), ["vout", "clock"]))
    if not any(direction > 0 for direction, _ in results) or not any(direction < 0 for direction, _ in results):
        raise MeasurementError("a rising and a falling step are both needed")
    return {"settle_ns": 1e9 * max(duration for _, duration in results)}


def main():
    return report_extracted("settle_post", measure)


if __name__ == "__main__":
    sys.exit(main())
