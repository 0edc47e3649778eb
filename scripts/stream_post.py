"""Full scale, stream error and supply power of a stream run, and the stream at the reconstruction stage's outputs."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fir import SETTLE_MARGIN, TAPS, ClockedRecord, errors_pct, ideal_output  # noqa: E402
from second_order import fit_held, staircase_response  # noqa: E402
from waveforms import MeasurementError, read_table, report, sample  # noqa: E402

SIGNALS = ["vout", "aout", "clock", "data", "reset", "supply", "supply_current"]
STIMULUS = ["step_at", "step_length", "stream_length"]
# clock edges from the stimulus's step to its first bit at tap 0, through the logic
LATENCY = 2
# the stage's input and output are fitted on this grid
FIT_INTERVAL = 0.25e-9
# The output must have stopped moving at the sampling instants. Over the 5 ns
# before each instant it may move by a tenth of the stream row's 1%, which an
# instant half a clock early, in a step that settles with a 6 ns time
# constant, exceeds many times over.
SETTLED_WINDOW = 5e-9
SETTLED_PCT = 0.1


def stimulus(table):
    """The step's start time, and the step's and the stream's lengths in bits, from the deck's own parameters."""
    values = {}
    for name in STIMULUS:
        column = table[name]
        if np.ptp(column) != 0:
            raise MeasurementError(f"the stimulus parameter {name} is not constant")
        values[name] = float(column[0])
    for name in ["step_length", "stream_length"]:
        if values[name] != round(values[name]) or values[name] < 1:
            raise MeasurementError(f"{name} is not a whole number of bits")
        values[name] = int(values[name])
    if values["step_length"] < TAPS:
        raise MeasurementError("the step is shorter than the six taps")
    return values


def step_edges(record, times):
    """Edges of the step's settled zero and full-scale levels, and the edge after the stream's last bit."""
    first = int(np.searchsorted(record.edges, times["step_at"]))
    arrivals = [index for index in range(first, min(first + LATENCY + 1, len(record.bits))) if record.bits[index]]
    if not arrivals:
        raise MeasurementError("the step's first one does not reach tap 0 within two clocks of the step's start")
    start = arrivals[0]
    if start < TAPS or np.any(record.bits[start - TAPS:start]):
        raise MeasurementError("six zeros do not precede the step")
    ones = record.bits[start:start + times["step_length"]]
    if len(ones) < times["step_length"] or not np.all(ones):
        raise MeasurementError("the step's ones are not all at tap 0")

    stream_start = start + times["step_length"]
    end = stream_start + times["stream_length"]
    if end > len(record.output):
        settled = max(0, len(record.output) - stream_start)
        raise MeasurementError(f"the record ends after {settled} of the stream's {times['stream_length']} bits")
    return start - 1, stream_start - 1, end


def read_stream(path):
    table = read_table(path, SIGNALS + STIMULUS)
    record = ClockedRecord(table)
    times = stimulus(table)
    low_index, high_index, end = step_edges(record, times)
    return table, record, times, low_index, high_index, end


def settling_pct(table, record, first, end, full_scale):
    """Largest movement of the output over the window before the sampling instants of edges first to end - 1."""
    instants = record.edges[first + 1:end + 1] - SETTLE_MARGIN
    moved = sample(table["time"], table["vout"], instants) - sample(table["time"], table["vout"],
                                                                       instants - SETTLED_WINDOW)
    return float(100 * np.max(np.abs(moved)) / full_scale)


def supply_power(table, start, stop):
    """Mean power drawn from the supply between two times, by the trapezoid rule."""
    time = table["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("the power window lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    power = -np.interp(points, time, table["supply_current"]) * np.interp(points, time, table["supply"])
    mean = float(np.sum(np.diff(points) * (power[1:] + power[:-1]) / 2) / (stop - start))
    if mean <= 0:
        raise MeasurementError("the supply takes in power")
    return mean


def fit_stage(table, start):
    """The stage fitted from the amplifier's output (its input) and its own output, from start to the record's end.

    The fit takes the step and the stream together, because the 450 ns step alone
    holds too little of the stage's 0.5 us response to tell its gain from its corner
    (an exact synthetic record fitted over the step gave the gain 1% off).
    """
    grid = np.arange(start, table["time"][-1] - FIT_INTERVAL, FIT_INTERVAL)
    held = sample(table["time"], table["vout"], grid + FIT_INTERVAL / 2)
    return fit_held(FIT_INTERVAL, held, sample(table["time"], table["aout"], grid))


def audio_errors(table, record, stage, low, full_scale, first, stream_first, end):
    """Error of the stage's output against the ideal FIR through the fitted stage, in % of full scale.

    The ideal FIR is a staircase that changes at the falling edges from edge first on,
    where the fitted stage starts from its fitted state. The errors are taken at the
    settled instants from edge stream_first on, up to edge end and then for as many
    edges as the stage's group delay at DC (1 / (Q w0)) spans.
    """
    levels = np.array([ideal_output(record, index, low, full_scale) for index in range(first, len(record.output))])
    edges = record.edges[first:len(record.output)]
    delay = 1 / (stage["q"] * stage["w0"])
    last = end + int(np.ceil(delay / record.period))
    if last > len(record.output):
        raise MeasurementError(f"the record ends {last - len(record.output)} clocks before the stage's response "
                               f"to the stream's last bit ({delay * 1e9:.0f} ns group delay)")

    # The stage must not invert, so the ideal goes through the fitted gain's magnitude.
    # A stage fitted with a negative gain then shows twice its signal as error.
    instants = record.edges[stream_first + 1:last + 1] - SETTLE_MARGIN
    ideal = staircase_response(instants, edges, levels, stage["w0"], stage["q"], stage["start_state"])
    predicted = abs(stage["gain"]) * ideal + stage["offset"]
    errors = 100 * (sample(table["time"], table["aout"], instants) - predicted) / (abs(stage["gain"]) * full_scale)
    return errors


def measure(path):
    table, record, times, low_index, high_index, end = read_stream(path)
    low, high = record.output[low_index], record.output[high_index]
    full_scale = high - low
    if full_scale <= 0:
        raise MeasurementError("the all-ones output is not above the all-zeros output")
    _, errors = errors_pct(record, low, full_scale, first=low_index)
    errors = errors[:end - low_index]
    moving = settling_pct(table, record, low_index, end, full_scale)
    if moving > SETTLED_PCT:
        raise MeasurementError(f"the output still moves by {moving:.3f}% of full scale in the "
                               f"{SETTLED_WINDOW * 1e9:g} ns before its sampling instants")

    # power over the step and the stream, after calibration
    stop = times["step_at"] + (times["step_length"] + times["stream_length"]) * record.period
    power = supply_power(table, times["step_at"], stop)

    stage = fit_stage(table, record.edges[low_index])
    audio = audio_errors(table, record, stage, low, full_scale, low_index, high_index + 1, end)
    return {"fs_vpp": full_scale, "stream_error_pct": float(np.max(np.abs(errors))),
            "stream_cycles": len(errors), "stream_settling_pct": moving, "power_mw": 1e3 * power,
            "audio_error_pct": float(np.max(np.abs(audio))), "audio_cycles": len(audio),
            "audio_fc_khz": stage["w0"] / (2e3 * np.pi), "audio_q": stage["q"], "audio_gain": stage["gain"]}


def main():
    return report("stream_post", measure, "stream.dat")


if __name__ == "__main__":
    sys.exit(main())
