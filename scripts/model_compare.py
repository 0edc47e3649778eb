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


def tap_sweep(path):
    """Tap currents in A at the 32 codes from the taps deck's records, as magnitudes.

    The deck appends one record a code, a header line and a line of values,
    with the supply, the five trim lines and the six meters. The code of each
    record is read back from its trim lines.
    """
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror}") from None
    if len(lines) != 2 * CODES:
        raise MeasurementError(f"{path}: {len(lines) // 2} records, expected {CODES}")
    trims = [f"v(tl{bit})" for bit in range(5)]
    meters = [f"i(vm{tap})" for tap in range(TAPS)]
    currents = np.full((TAPS, CODES), np.nan)
    for record in range(CODES):
        header, fields = lines[2 * record], lines[2 * record + 1]
        if len(header) != len(fields):
            raise MeasurementError(f"{path}: record {record} has {len(fields)} values for {len(header)} names")
        values = dict(zip(header, (_number(field, f"{path}: record {record}") for field in fields)))
        missing = [name for name in ["v(vdd)", *trims, *meters] if name not in values]
        if missing:
            raise MeasurementError(f"{path}: record {record} lacks {', '.join(missing)}")
        code = sum(1 << bit for bit, name in enumerate(trims) if values[name] > values["v(vdd)"] / 2)
        if not np.isnan(currents[0, code]):
            raise MeasurementError(f"{path}: code {code} twice")
        currents[:, code] = [abs(values[name]) for name in meters]
    if np.any(np.diff(currents, axis=1) <= 0):
        raise MeasurementError("a tap current does not rise with its code")
    return currents


# calibration deck: 2 uA into ical while the reset is open, and the windows
# in which each branch runs against its tap with the reset closed
CINT_CURRENT = 2e-6
CINT_TIMES = (131e-9, 149e-9)
BRANCH_WINDOWS = [(300e-9, 400e-9), (500e-9, 600e-9), (700e-9, 800e-9)]


def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear record between start and stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.concatenate([sample(time, value, start), value[inside], sample(time, value, stop)])
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)) / (stop - start))


def calpath_parameters(table):
    """Integrator capacitance and the three branch currents from the calibration deck.

    rise is v(ical) - v(vr); branch is the current that the taps send into ical
    plus the current that enters the calpath at vr, that is the steered branch's
    current once ical has settled.
    """
    time = table["time"]
    early, late = sample(time, table["rise"], CINT_TIMES)
    if late - early <= 0:
        raise MeasurementError("ical does not rise while the reset is open")
    cint = CINT_CURRENT * (CINT_TIMES[1] - CINT_TIMES[0]) / (late - early)

    branches = np.array([window_mean(time, table["branch"], start, stop) for start, stop in BRANCH_WINDOWS])
    if np.any(branches <= 0):
        raise MeasurementError(f"a branch current is not positive: {branches}")
    if not np.all(np.diff(branches) > 0):
        raise MeasurementError(f"the branch currents do not grow from branch 0 to branch 2: {branches}")
    return {"cint": float(cint), "branch_current": branches}


# comparator deck: the output is read for a flip from this time on
FLIP_AFTER = 40e-9


def comparator_offset(table, period=50e-9):
    """Offset of the comparator deck's ramp, signed as v(inp) - v(inn) at the trip.

    The comparator strobes on every falling clock edge. The offset is taken
    halfway between the input just before the strobe that set the output and
    the input one strobe earlier.
    """
    time = table["time"]
    half = table["supply"][0] / 2
    strobes = crossings(time, table["clock"], half, -1)
    flips = crossings(time, table["out"], half, +1)
    flips = flips[flips > FLIP_AFTER]
    if len(strobes) < 2 or len(flips) == 0:
        raise MeasurementError("the comparator never strobes or never flips")
    before = strobes[strobes < flips[0]]
    if len(before) < 2:
        raise MeasurementError("the comparator flips before its second strobe")
    strobe = before[-1]
    if flips[0] - strobe > period:
        raise MeasurementError(f"the flip at {flips[0] * 1e9:.1f} ns is more than a period after a strobe")
    now, earlier = sample(time, table["vdiff"], [strobe - 1e-9, strobe - 1e-9 - period])
    return float((now + earlier) / 2)


def fitted_weights(record, indices, output):
    """Offset and six tap weights fitted by least squares to the outputs at the indices.

    output[i] is the settled output after edge indices[i]; each weight is the
    step of the output when that tap's bit goes from 0 to 1.
    """
    indices = np.asarray(indices)
    output = np.asarray(output, dtype=float)
    if output.shape != indices.shape:
        raise MeasurementError("one output is needed for each instant")
    design = np.column_stack([np.ones(len(indices)), [record.window(index) for index in indices]])
    if np.linalg.matrix_rank(design) < TAPS + 1:
        raise MeasurementError("the bits at these instants do not set all six weights")
    solution, *_ = np.linalg.lstsq(design, output, rcond=None)
    return float(solution[0]), solution[1:]


def weight_difference_pct(transistor, model, full_scale):
    """Worst |model - transistor| of the fitted weights in % of full scale, and its tap."""
    if full_scale <= 0:
        raise MeasurementError("the full scale is not positive")
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if transistor.shape != (TAPS,) or model.shape != (TAPS,):
        raise MeasurementError("six weights are needed on each side")
    difference = model - transistor
    tap = int(np.argmax(np.abs(difference)))
    return float(100 * abs(difference[tap]) / full_scale), tap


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
