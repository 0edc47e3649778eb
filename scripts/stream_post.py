"""Full scale and stream error of a stream run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fir import TAPS, ClockedRecord, errors_pct  # noqa: E402
from waveforms import MeasurementError, read_table, report  # noqa: E402


def last_run(record, value):
    """Index of the last edge whose six taps all hold value."""
    for index in range(len(record.output) - 1, TAPS - 2, -1):
        if np.all(record.window(index) == value):
            return index
    raise MeasurementError(f"no edge with all six taps at {value}")


def step_edges(record):
    """Edges of the full-scale step's settled levels: six zeros, then six ones, before the stream."""
    high_index = last_run(record, 1)
    lows = [index for index in range(high_index) if np.all(record.window(index) == 0)]
    if not lows:
        raise MeasurementError("no edge with all six taps at 0 before the all-ones run")
    return lows[-1], high_index


def measure(path):
    table = read_table(path, ["vout", "clock", "data", "reset"])
    record = ClockedRecord(table)
    low_index, high_index = step_edges(record)
    low, high = record.output[low_index], record.output[high_index]
    full_scale = high - low
    if full_scale <= 0:
        raise MeasurementError("the all-ones output is not above the all-zeros output")

    _, errors = errors_pct(record, low, full_scale, first=low_index)
    return {"fs_vpp": full_scale, "stream_error_pct": float(np.max(np.abs(errors))),
            "stream_cycles": len(errors)}


def main():
    return report("stream_post", measure, "stream.dat")


if __name__ == "__main__":
    sys.exit(main())
