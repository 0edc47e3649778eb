"""Overshoot of the amplifier's common mode after common-mode steps."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ota_view import report_extracted  # noqa: E402
from waveforms import MeasurementError, crossings, read_table  # noqa: E402

# initial level: mean over this window before the step; final: over this window before the next
BEFORE = 20e-9
FINAL_WINDOW = 50e-9
# each stimulus must move by at least this share of its nominal size
VCM_STEP = 20e-3
CURRENT_STEP = 10e-6


def stimulus_edges(time, stimulus, size, name):
    """The rising and then the falling edge of a stimulus pulse of the given size."""
    if np.max(np.abs(stimulus)) < 0.5 * size:
        raise MeasurementError(f"the {name} step is smaller than half of its {size:g}")
    signed = stimulus * np.sign(stimulus[np.argmax(np.abs(stimulus))])
    rising = crossings(time, signed, 0.5 * size, +1)
    falling = crossings(time, signed, 0.5 * size, -1)
    if len(rising) != 1 or len(falling) != 1 or falling[0] <= rising[0]:
        raise MeasurementError(f"the {name} stimulus is not one pulse ({len(rising)} rising, "
                               f"{len(falling)} falling edges)")
    return [float(rising[0]), float(falling[0])]


def overshoot(time, value, start, stop):
    """Overshoot in % of one step in [start, stop], beyond its final level."""
    before = (time >= start - BEFORE) & (time < start)
    after = (time > stop - FINAL_WINDOW) & (time <= stop)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise MeasurementError("too few points before a step or before its end")
    initial = float(np.mean(value[before]))
    final = float(np.mean(value[after]))
    step = final - initial
    if abs(step) < 1e-4:
        raise MeasurementError(f"the response to a step moves only {1e3 * step:.3g} mV")
    window = (time >= start) & (time <= stop)
    beyond = (value[window] - final) * np.sign(step)
    return 100 * max(0.0, float(np.max(beyond))) / abs(step)


def measure(folder):
    table = read_table(os.path.join(folder, "cm_step.dat"), ["outcm", "sumcm", "vstep", "istep"])
    time = table["time"]
    worst = 0.0
    # the outputs follow vcm; the summing nodes carry the current step through Rf
    for stimulus, size, response in [("vstep", VCM_STEP, "outcm"), ("istep", CURRENT_STEP, "sumcm")]:
        edges = stimulus_edges(time, table[stimulus], size, stimulus)
        stops = [edges[1], time[-1]]
        for start, stop in zip(edges, stops):
            worst = max(worst, overshoot(time, table[response], start, stop))
    return {"cm_overshoot_pct": worst}


def main():
    return report_extracted("cm_step_post", measure)


if __name__ == "__main__":
    sys.exit(main())
