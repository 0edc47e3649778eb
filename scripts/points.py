"""Reading the rows that a deck appends with wrdata after each operating point or AC run."""

import os
import re

import numpy as np

from waveforms import MeasurementError, signoff_dir


def read_points(path, names, count=None):
    """Columns of a file of wrdata blocks, a header and its rows each, written with appendwrite.

    Every header must list the same vectors after its scale, whose name
    follows the plot and is not checked. With count, exactly that many rows.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"no data file {path}")
    header, rows = None, []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                found = [re.sub(r"\s", "", field.lower()) for field in fields[1:]]
                if header is not None and found != header:
                    raise MeasurementError(f"{path}:{number}: a header differs from the first") from None
                header = found
                continue
            if header is None:
                raise MeasurementError(f"{path}:{number}: a row before any header")
            if len(values) != len(header) + 1:
                raise MeasurementError(f"{path}:{number}: {len(values)} fields, the header has {len(header) + 1}")
            rows.append(values[1:])
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    if count is not None and len(rows) != count:
        raise MeasurementError(f"{path}: {len(rows)} rows, expected {count}")
    data = np.array(rows)
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasurementError(f"{path}: no column {name} (has {', '.join(header)})")
        columns[name] = data[:, header.index(name.lower())]
    return columns


def report_all(label, measure, filename):
    """Print every figure that measure finds in the run's file, a list giving one line a value; the exit code."""
    try:
        figures = measure(os.path.join(signoff_dir(), filename))
    except MeasurementError as error:
        print(f"{label}: {error}")
        return 1
    for name, values in figures.items():
        for value in np.atleast_1d(values):
            print(f"{name} = {value:.6g}")
    return 0
