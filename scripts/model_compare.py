"""Model parameters from block simulations, and the model's error against the transistors."""

import re

import numpy as np

from fir import TAPS
from waveforms import MeasurementError, crossings, midlevel, sample

CODES = 32
BRANCHES = 3

# steps of the tia deck, smallest first: falling clock edges in s at which the
# output steps up and back down (taps 0 and 5, tap 2, all six)
STEPS = [(525e-9, 625e-9), (325e-9, 425e-9), (125e-9, 225e-9)]

# step table taken from the falling edge, 0.1 ns a point over 40 ns
STEP_INTERVAL = 0.1e-9
STEP_LENGTH = 40e-9

# settled level read this long before the next falling edge
SETTLE_MARGIN = 1e-9


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{where}: {text!r} is not finite")
    return value


def parse_indexed(text, name, shape):
    """Values printed as lines "name i [j] value", as an array of the given shape; every entry once."""
    values = np.full(shape, np.nan)
    pattern = re.compile(rf"^{name}((?:\s+\d+){{{len(shape)}}})\s+(\S+)\s*$")
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith(name + " "):
            continue
        match = pattern.match(line)
        if not match:
            raise MeasurementError(f"line {number}: can't read {line.strip()!r}")
        index = tuple(int(field) for field in match.group(1).split())
        if any(i >= n for i, n in zip(index, shape)):
            raise MeasurementError(f"line {number}: {name} index {index} outside {shape}")
        if not np.isnan(values[index]):
            raise MeasurementError(f"line {number}: {name} {index} printed twice")
        values[index] = _number(match.group(2), f"line {number}")
    missing = np.argwhere(np.isnan(values))
    if len(missing):
        raise MeasurementError(f"{len(missing)} values of {name} missing, first {tuple(missing[0])}")
    return values


def parse_value(text, name):
    """One value printed as "name value" or "name = value"."""
    found = re.findall(rf"^{name}\s*=?\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{name} printed {len(found)} times, expected once")
    return _number(found[0], name)


def tap_currents(text):
    """Tap currents in A at the 32 codes, as magnitudes; they must rise with the code."""
    currents = np.abs(parse_indexed(text, "tap_current", (TAPS, CODES)))
    if np.any(np.diff(currents, axis=1) <= 0):
        raise MeasurementError("a tap current does not rise with its code")
    return currents


def edge_near(edges, when, period=50e-9):
    index = int(np.argmin(np.abs(edges - when)))
    if abs(edges[index] - when) > period / 4:
        raise MeasurementError(f"no falling clock edge near {when * 1e9:.0f} ns")
    return edges[index]


def normalised_step(time, value, edge, length=STEP_LENGTH, interval=STEP_INTERVAL):
    """Step after a falling edge, 0 at the level 1 ns before it and 1 at the end of the table."""
    grid = edge + np.arange(0, length + interval / 2, interval)
    before = sample(time, value, edge - SETTLE_MARGIN)[0]
    levels = sample(time, value, grid)
    size = levels[-1] - before
    if abs(size) < 1e-3:
        raise MeasurementError(f"the step at {edge * 1e9:.1f} ns is only {size * 1e3:.3f} mV")
    return (levels - before) / size, size


def tia_parameters(table, currents_code16):
    """Transimpedance, offset, common mode and step tables from the tia deck.

    currents_code16 are the six tap currents at code 16, with which the deck runs.
    Each step table is the mean of the normalised rising and falling steps.
    """
    time, vout = table["time"], table["vout"]
    edges = crossings(time, table["clock"], midlevel(table["clock"]), -1)
    up, down = (edge_near(edges, when) for when in STEPS[-1])

    low = sample(time, vout, up - SETTLE_MARGIN)[0]
    high = sample(time, vout, down - SETTLE_MARGIN)[0]
    total = float(np.sum(currents_code16))
    if total <= 0 or high <= low:
        raise MeasurementError("the all-ones output is not above the all-zeros output")
    common = sample(time, table["common"], [up - SETTLE_MARGIN, down - SETTLE_MARGIN])

    shapes, amplitudes = [], []
    for rise, fall in STEPS:
        rising, rise_size = normalised_step(time, vout, edge_near(edges, rise))
        falling, fall_size = normalised_step(time, vout, edge_near(edges, fall))
        if rise_size <= 0 or fall_size >= 0:
            raise MeasurementError(f"the output does not step up at {rise * 1e9:.0f} ns and down at {fall * 1e9:.0f} ns")
        shapes.append((rising + falling) / 2)
        amplitudes.append((rise_size - fall_size) / 2)
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasurementError("the steps do not grow from the first to the last")
    return {
        "transimpedance": (high - low) / (2 * total),
        "output_offset": (high + low) / 2,
        "output_common_mode": float(np.mean(common)),
        "step_amplitude": np.array(amplitudes),
        "step_response": np.array(shapes),
    }


def parameter_lines(parameters):
    """The model's parameter file, as load_parameters reads it."""
    lines = []
    for name, value in parameters.items():
        array = np.asarray(value, dtype=float)
        if array.ndim == 0:
            lines.append(f"{name} {float(array):.9e}")
        elif array.ndim == 1:
            lines += [f"{name} {i} {v:.9e}" for i, v in enumerate(array)]
        else:
            lines += [f"{name} {i} {j} {v:.9e}" for (i, j), v in np.ndenumerate(array)]
    if "step_response" in parameters:
        points = np.shape(parameters["step_response"])[-1]
        lines += [f"step_interval {STEP_INTERVAL:.9e}", f"step_points {points}"]
    return "\n".join(lines) + "\n"


def full_scale(record, indices):
    """All-ones level less all-zeros level, from the last such windows among the indices."""
    levels = {}
    for value in (0, 1):
        found = [index for index in indices if np.all(record.window(index) == value)]
        if not found:
            raise MeasurementError(f"no compared edge with all six taps at {value}")
        levels[value] = record.output[found[-1]]
    if levels[1] <= levels[0]:
        raise MeasurementError("the all-ones output is not above the all-zeros output")
    return float(levels[1] - levels[0])


def settled_error_pct(transistor, model, times, full_scale):
    """Worst |model - transistor| at the given instants in % of full scale, and its index.

    transistor and model are (time, value) pairs of waveforms.
    """
    if full_scale <= 0:
        raise MeasurementError("the full scale is not positive")
    difference = sample(*model, times) - sample(*transistor, times)
    index = int(np.argmax(np.abs(difference)))
    return float(100 * abs(difference[index]) / full_scale), index


def waveform_error_pct(transistor, model, start, stop, full_scale):
    """Worst |model - transistor| between start and stop at the transistor's time points, and its time."""
    if full_scale <= 0:
        raise MeasurementError("the full scale is not positive")
    time, value = transistor
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("the comparison window holds fewer than two points")
    difference = sample(*model, time[window]) - value[window]
    index = int(np.argmax(np.abs(difference)))
    return float(100 * abs(difference[index]) / full_scale), float(time[window][index])
