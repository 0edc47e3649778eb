"""Hold requirement of the tap latches from the runs of a tap_hold bisection.

Each run's lines flip low to high after the clock's first rising edge and high
to low after its second. A run holds when every latch still shows the old bit
4 ns after each edge.
"""

import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import MeasurementError, crossings, midlevel, read_table, sample, signoff_dir  # noqa: E402

TAPS = 6
LINES = [f"{kind}{tap}" for kind in ("d", "cal") for tap in range(TAPS)]
LATCHES = [f"{kind}q{tap}" for kind in ("d", "c") for tap in range(TAPS)]
READ_AFTER = 4e-9
# the bisection stops once its two ends are this close
RESOLUTION = 10e-12


def judge_run(table):
    """Whether every latch held, and the latest line's delay from the clock at the pin and at the taps."""
    time = table["time"]
    half = midlevel(table["clock_pin"])
    edges = {}
    for clock in ("clock_pin", "clock_tap"):
        rising = crossings(time, table[clock], half, +1)
        if len(rising) < 2:
            raise MeasurementError(f"{clock} has {len(rising)} rising edges, two are needed")
        edges[clock] = rising[:2]

    arrivals = []
    for direction in (+1, -1):
        latest = None
        for line in LINES:
            found = crossings(time, table[line], half, direction)
            if len(found) != 1:
                raise MeasurementError(f"{line} crosses {len(found)} times in one direction, once is expected")
            latest = found[0] if latest is None else max(latest, found[0])
        arrivals.append(latest)

    held = True
    for latch in LATCHES:
        before, after = sample(time, table[latch], edges["clock_pin"] + READ_AFTER)
        # the old bit is low after the first edge and high after the second
        held = held and before < half and after > half
    delays = {clock: max(arrival - edge for arrival, edge in zip(arrivals, edges[clock])) for clock in edges}
    return held, delays["clock_pin"], delays["clock_tap"]


def run_files(folder):
    found = glob.glob(os.path.join(folder, "tap_hold_*.dat"))
    numbers = sorted(int(re.search(r"tap_hold_(\d+)\.dat$", path).group(1)) for path in found
                     if re.search(r"tap_hold_(\d+)\.dat$", path))
    if numbers != list(range(len(numbers))):
        raise MeasurementError(f"run files {numbers} are not numbered from 0 without a gap")
    if len(numbers) < 3:
        raise MeasurementError(f"only {len(numbers)} runs")
    return [os.path.join(folder, f"tap_hold_{number}.dat") for number in numbers]


def hold_requirement(runs):
    """Shortest holding delay from the pin and from the taps, given (held, from_pin, from_tap) for each run."""
    held = [run for run in runs if run[0]]
    taken = [run for run in runs if not run[0]]
    if not held or not taken:
        raise MeasurementError("the runs do not bracket the requirement: every run " + ("held" if held else "failed"))
    shortest = min(held, key=lambda run: run[1])
    longest_taken = max(run[1] for run in taken)
    if longest_taken >= shortest[1]:
        raise MeasurementError("a latch took the new bit at a longer delay than one at which all held")
    # 2 ps for the buffers' own spread between runs
    if shortest[1] - longest_taken > RESOLUTION + 2e-12:
        raise MeasurementError(f"the bracket is {1e12 * (shortest[1] - longest_taken):.1f} ps wide")
    return shortest[1], shortest[2]


def measure(folder):
    runs = []
    for path in run_files(folder):
        table = read_table(path, ["clock_pin", "clock_tap"] + LINES + LATCHES)
        runs.append(judge_run(table))
    hold, hold_tap = hold_requirement(runs)
    return {"runs": len(runs), "hold_ns": 1e9 * hold, "hold_tap_ns": 1e9 * hold_tap}


def main():
    try:
        figures = measure(signoff_dir())
    except MeasurementError as error:
        print(f"tap_hold_post: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
