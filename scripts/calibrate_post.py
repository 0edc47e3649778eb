"""Tap weights, notch, first valid cycle, trim codes and vr of a calibrate run."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fir import TAPS, ClockedRecord, errors_pct, impulse_weights, notch_db, tap_error_pct  # noqa: E402
from waveforms import MeasurementError, crossings, midlevel, read_table, report  # noqa: E402

# an output within 1% of full scale of the ideal FIR counts as valid
VALID_BAND_PCT = 1.0

TRIM_BITS = 5
TRIM_LINES = TAPS * TRIM_BITS
PAIRS = [(0, 5), (1, 4), (2, 3)]


def first_valid(record, low, full_scale):
    """Cycles from reset release to the falling edge after which every output is valid."""
    start = int(np.searchsorted(record.edges, record.release))
    indices, errors = errors_pct(record, low, full_scale, first=start)
    invalid = np.nonzero(np.abs(errors) > VALID_BAND_PCT)[0]
    if len(invalid) and invalid[-1] == len(indices) - 1:
        raise MeasurementError("the output is not valid at the end of the record")
    index = indices[invalid[-1] + 1] if len(invalid) else indices[0]
    return record.cycles_after_release(index)


def read_levels(path):
    """Supply and trim-line voltages at the end of the run, as the deck prints them."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no file {path}")
    levels = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = re.fullmatch(r"v\((vdd|trim\d+)\)\[last\]\s*=\s*(\S+)", line.strip())
            if not match:
                raise MeasurementError(f"{path}:{number}: not a line level")
            try:
                levels[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: the level is not a number") from None
    return levels


def trim_codes(levels):
    """Codes of taps 0 to 5; bit k of tap n is line 5 n + k."""
    if "vdd" not in levels or levels["vdd"] <= 0:
        raise MeasurementError("no supply level to judge the trim lines by")
    half = levels["vdd"] / 2
    codes = []
    for tap in range(TAPS):
        code = 0
        for bit in range(TRIM_BITS):
            name = f"trim{TRIM_BITS * tap + bit}"
            if name not in levels:
                raise MeasurementError(f"no level of {name}")
            code += (levels[name] > half) << bit
        codes.append(code)
    return codes


def check_decisions(codes):
    """Refuse a calibration whose comparator gave the same answer at every strobe.

    The controller keeps a trial bit on a low cmp and drops it on a high one,
    so the 30 trim bits at the end are the comparator's 30 decisions. A stuck
    comparator leaves every code at 31 or at 0, where the taps keep their
    ratios and the tap error and notch still look good.
    """
    bits = {(code >> bit) & 1 for code in codes for bit in range(TRIM_BITS)}
    if len(bits) != 2:
        state = "low" if bits == {1} else "high"
        raise MeasurementError(f"the comparator was {state} at all {TAPS * TRIM_BITS} decisions "
                               f"(codes {', '.join(map(str, codes))})")


def trim_margin(codes):
    """Distance of the nearest code from either end of the range."""
    top = 2 ** TRIM_BITS - 1
    return min(min(codes), top - max(codes))


def pair_code_split(codes):
    return max(abs(codes[first] - codes[second]) for first, second in PAIRS)


def vr_swing_mv(time, vr, release, done, period):
    """Largest movement of vr during calibration from its level in the clock before release."""
    quiet = (time >= release - 1.25 * period) & (time <= release - 0.25 * period)
    active = (time >= release + period) & (time <= done + 2 * period)
    if np.count_nonzero(quiet) < 2 or np.count_nonzero(active) < 2:
        raise MeasurementError("the record does not hold vr before release and through calibration")
    level = float(np.mean(vr[quiet]))
    return 1e3 * float(np.max(np.abs(vr[active] - level)))


def measure(folder):
    table = read_table(os.path.join(folder, "calibrate.dat"), ["vout", "clock", "data", "reset", "vr", "done"])
    record = ClockedRecord(table)
    baseline, weights = impulse_weights(record)
    full_scale = weights.sum()

    done_edges = crossings(table["time"], table["done"], midlevel(table["done"]), +1)
    if len(done_edges) != 1:
        raise MeasurementError(f"done rises {len(done_edges)} times, expected once")
    done = float(done_edges[0])

    codes = trim_codes(read_levels(os.path.join(folder, "trim.txt")))
    check_decisions(codes)
    return {
        "tap_error_pct": tap_error_pct(weights),
        "notch_db": notch_db(weights),
        "first_valid_cycles": first_valid(record, baseline, full_scale),
        "done_cycles": (done - record.release) / record.period,
        "impulse_fs_v": full_scale,
        **{f"weight{k}_mv": 1e3 * w for k, w in enumerate(weights)},
        **{f"trim_code{k}": code for k, code in enumerate(codes)},
        "trim_margin": trim_margin(codes),
        "pair_code_split": pair_code_split(codes),
        "vr_swing_mv": vr_swing_mv(table["time"], table["vr"], record.release, done, record.period),
    }


def main():
    return report("calibrate_post", measure)


if __name__ == "__main__":
    sys.exit(main())
