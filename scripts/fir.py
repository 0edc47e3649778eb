"""The six-tap FIR: clocked samples, impulse weights, tap error, notch and stream error."""

import numpy as np

from waveforms import MeasurementError, crossings, midlevel, sample

UNITS = np.array([16, 79, 156, 156, 79, 16], dtype=float)
TAPS = len(UNITS)

# output taken this long before the next falling edge, when it has settled
SETTLE_MARGIN = 1e-9


class ClockedRecord:
    """The bit each falling clock edge applies to tap 0 and the settled output after it.

    bits[i] is the data at tap 0 at falling edge i; output[i] is the output just
    before edge i + 1, so the last edge has no output.
    """

    def __init__(self, table, output="vout", clock="clock", data="data", reset="reset"):
        time = table["time"]
        clock_level = midlevel(table[clock])
        self.edges = crossings(time, table[clock], clock_level, -1)
        if len(self.edges) < TAPS + 2:
            raise MeasurementError(f"only {len(self.edges)} falling clock edges")
        self.period = float(np.median(np.diff(self.edges)))
        if np.max(np.abs(np.diff(self.edges) - self.period)) > 0.01 * self.period:
            raise MeasurementError("the clock period is not steady")

        releases = crossings(time, table[reset], midlevel(table[reset]), +1)
        if len(releases) != 1:
            raise MeasurementError(f"reset is released {len(releases)} times, expected once")
        self.release = float(releases[0])

        data_level = midlevel(table[data])
        self.bits = (sample(time, table[data], self.edges) > data_level).astype(int)
        self.output = sample(time, table[output], self.edges[1:] - SETTLE_MARGIN)

    def window(self, index):
        """The bits on taps 0 to 5 after falling edge index; zero before the record."""
        return np.array([self.bits[index - k] if index - k >= 0 else 0 for k in range(TAPS)])

    def cycles_after_release(self, index):
        return (self.edges[index] - self.release) / self.period


def last_isolated_one(bits, start=0):
    """Index of the last lone one with at least TAPS zeros on each side."""
    for index in range(len(bits) - TAPS - 1, start + TAPS - 1, -1):
        if bits[index] == 1 and not any(bits[index - TAPS:index]) and not any(bits[index + 1:index + TAPS + 1]):
            return index
    raise MeasurementError("no lone one with six zeros on each side, so no impulse")


def impulse_weights(record):
    """Baseline and tap weights from the last impulse of the record.

    The baseline is taken on both sides of the response and interpolated, so a
    slow drift of the output after calibration does not end up in the late taps.
    """
    index = last_isolated_one(record.bits)
    if index + TAPS >= len(record.output):
        raise MeasurementError("the record ends inside the impulse response")
    before, after = record.output[index - 1], record.output[index + TAPS]
    baseline = before + (after - before) * np.arange(1, TAPS + 1) / (TAPS + 1)
    weights = record.output[index:index + TAPS] - baseline
    return before, weights


def tap_error_pct(weights):
    """Worst tap weight error against the nominal shape, with the gain taken out."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (TAPS,):
        raise MeasurementError("six weights are needed")
    total = weights.sum()
    if total <= 0:
        raise MeasurementError("the weights do not add up to a positive full scale")
    relative = weights / total * UNITS.sum() / UNITS - 1
    return float(100 * np.max(np.abs(relative)))


def notch_db(weights):
    """Depth of the response at fs/2 below its DC value, in dB."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (TAPS,):
        raise MeasurementError("six weights are needed")
    dc = weights.sum()
    nyquist = np.sum(weights * (-1.0) ** np.arange(TAPS))
    if dc <= 0:
        raise MeasurementError("the weights do not add up to a positive full scale")
    # a perfect match reads as the depth of one part in 1e6
    return float(-20 * np.log10(max(abs(nyquist) / dc, 1e-6)))


def ideal_output(record, index, low, full_scale):
    """The ideal FIR output after falling edge index, from the all-zero level and the full scale."""
    return low + full_scale * np.dot(UNITS / UNITS.sum(), record.window(index))


def errors_pct(record, low, full_scale, first=0):
    """Settled output error against the ideal FIR, in % of full scale, from edge first on."""
    indices = np.arange(first, len(record.output))
    ideal = np.array([ideal_output(record, index, low, full_scale) for index in indices])
    return indices, 100 * (record.output[indices] - ideal) / full_scale
