"""Tap weights, notch depth and first valid cycle of a calibrate run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fir import ClockedRecord, errors_pct, impulse_weights, notch_db, tap_error_pct  # noqa: E402
from waveforms import MeasurementError, read_table, report  # noqa: E402

# an output within 1% of full scale of the ideal FIR counts as valid
VALID_BAND_PCT = 1.0


def first_valid(record, low, full_scale):
    """Cycles from reset release to the falling edge after which every output is valid."""
    start = int(np.searchsorted(record.edges, record.release))
    indices, errors = errors_pct(record, low, full_scale, first=start)
    invalid = np.nonzero(np.abs(errors) > VALID_BAND_PCT)[0]
    if len(invalid) and invalid[-1] == len(indices) - 1:
        raise MeasurementError("the output is not valid at the end of the record")
    index = indices[invalid[-1] + 1] if len(invalid) else indices[0]
    return record.cycles_after_release(index)


def measure(path):
    table = read_table(path, ["vout", "clock", "data", "reset"])
    record = ClockedRecord(table)
    baseline, weights = impulse_weights(record)
    full_scale = weights.sum()
    return {
        "tap_error_pct": tap_error_pct(weights),
        "notch_db": notch_db(weights),
        "first_valid_cycles": first_valid(record, baseline, full_scale),
        "impulse_fs_v": full_scale,
        **{f"weight{k}_mv": 1e3 * w for k, w in enumerate(weights)},
    }


def main():
    return report("calibrate_post", measure, "calibrate.dat")


if __name__ == "__main__":
    sys.exit(main())
