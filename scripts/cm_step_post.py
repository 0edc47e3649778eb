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
OUTPUTS = ["out_p", "out_n"]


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


def levels(time, value, start, stop):
    """Mean levels over the window before a step and the window before its end."""
    before = (time >= start - BEFORE) & (time < start)
    after = (time > stop - FINAL_WINDOW) & (time <= stop)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise MeasurementError("too few points before a step or before its end")
    return float(np.mean(value[before])), float(np.mean(value[after]))


def overshoot(time, value, start, stop):
    """Overshoot in % of one step in [start, stop], beyond its final level."""
    initial, final = levels(time, value, start, stop)
    step = final - initial
    if abs(step) < 1e-4:
        raise MeasurementError(f"the response to a step moves only {1e3 * step:.3g} mV")
    window = (time >= start) & (time <= stop)
    beyond = (value[window] - final) * np.sign(step)
    return 100 * max(0.0, float(np.max(beyond))) / abs(step)


def held(time, value, start, stop, step):
    """Kick and creep of a level that should hold through a step elsewhere, in % of that step.

    The kick is the largest distance from the level before the step, the creep
    the distance at the end of the window.
    """
    initial, final = levels(time, value, start, stop)
    window = (time >= start) & (time <= stop)
    kick = float(np.max(np.abs(value[window] - initial)))
    return 100 * kick / abs(step), 100 * abs(final - initial) / abs(step)


def measure(folder):
    table = read_table(os.path.join(folder, "cm_step.dat"), ["outcm", "sumcm", "vstep", "istep"] + OUTPUTS)
    time = table["time"]
    figures = dict.fromkeys(["outcm_overshoot_pct", "out_overshoot_pct", "sumcm_overshoot_pct", "out_kick_pct",
                             "out_creep_pct"], 0.0)

    # the outputs follow vcm
    edges = stimulus_edges(time, table["vstep"], VCM_STEP, "vstep")
    for start, stop in zip(edges, [edges[1], time[-1]]):
        figures["outcm_overshoot_pct"] = max(figures["outcm_overshoot_pct"],
                                             overshoot(time, table["outcm"], start, stop))
        for name in OUTPUTS:
            figures["out_overshoot_pct"] = max(figures["out_overshoot_pct"],
                                               overshoot(time, table[name], start, stop))

    # The summing nodes carry the current step through Rf, while each output
    # must hold its level. Rf's drop hides the outputs' kick and creep in the
    # summing nodes, so they are judged against the summing nodes' step.
    edges = stimulus_edges(time, table["istep"], CURRENT_STEP, "istep")
    for start, stop in zip(edges, [edges[1], time[-1]]):
        figures["sumcm_overshoot_pct"] = max(figures["sumcm_overshoot_pct"],
                                             overshoot(time, table["sumcm"], start, stop))
        initial, final = levels(time, table["sumcm"], start, stop)
        for name in OUTPUTS:
            kick, creep = held(time, table[name], start, stop, final - initial)
            figures["out_kick_pct"] = max(figures["out_kick_pct"], kick)
            figures["out_creep_pct"] = max(figures["out_creep_pct"], creep)

    figures["cm_overshoot_pct"] = max(figures.values())
    return figures


def main():
    return report_extracted("cm_step_post", measure)


if __name__ == "__main__":
    sys.exit(main())
