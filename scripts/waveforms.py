"""Reading ngspice wrdata tables and finding edges, samples and settling times."""

import os
import re

import numpy as np


class MeasurementError(Exception):
    """A waveform that can't give the figure it was asked for."""


def read_table(path, names, min_rows=10, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != scale:
            raise MeasurementError(f"{path}: the first line is not a header starting with {scale}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: {scale} runs backwards")

    # ngspice lowers names and may write v(a,b) for a difference
    columns = {scale: data[:, 0]}
    lowered = [re.sub(r"\s", "", name.lower()) for name in header]
    for name in names:
        key = name.lower()
        if key not in lowered:
            raise MeasurementError(f"{path}: no column {name} (has {', '.join(header)})")
        columns[name] = data[:, lowered.index(key)]
    return columns


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), interpolated."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def midlevel(value):
    """Half way between the low and high levels of a logic waveform."""
    low, high = np.min(value), np.max(value)
    if high - low <= 0:
        raise MeasurementError("a logic waveform never changes level")
    return 0.5 * (low + high)


def sample(time, value, at):
    """Values at the given times, interpolated; every time must lie in the record."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasurementError("a sample time lies outside the record")
    return np.interp(at, time, value)


def last_exit(time, value, final, band, start, stop=None):
    """Last time in [start, stop] at which value lies outside final +- band.

    Returns start when the value never leaves the band after start.
    """
    stop = time[-1] if stop is None else stop
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("the settling window holds fewer than two points")
    t = time[window]
    outside = np.abs(value[window] - final) > band
    if not np.any(outside):
        return start
    last = np.nonzero(outside)[0][-1]
    if last == len(t) - 1:
        raise MeasurementError("the waveform is still outside its band at the end of the window")
    # interpolate the crossing into the band
    v0, v1 = value[window][last] - final, value[window][last + 1] - final
    edge = band if v0 > 0 else -band
    return t[last] + (edge - v0) * (t[last + 1] - t[last]) / (v1 - v0)


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return folder


def report(label, measure, filename=None):
    """Print the figures that measure finds in the run's file (or folder), or why it can't; the exit code."""
    try:
        folder = signoff_dir()
        figures = measure(folder if filename is None else os.path.join(folder, filename))
    except MeasurementError as error:
        print(f"{label}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
