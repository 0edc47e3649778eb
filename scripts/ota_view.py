"""Which view of the amplifier a run simulated: the settling and phase-margin rows
bind on the extracted amplifier, so a run of its schematic can't give them."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import MeasurementError, signoff_dir  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def subcircuit(text, name):
    """The body of .subckt name, without comments, blank lines and spacing."""
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"no subcircuit {name}")
    lines = []
    for line in match.group(1).splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*"):
            lines.append(" ".join(line.lower().split()))
    return lines


def is_schematic(cells_path, schematic_path, name="ota"):
    if not os.path.isfile(cells_path):
        raise MeasurementError(f"no netlist {cells_path}")
    with open(cells_path) as handle:
        simulated = subcircuit(handle.read(), name)
    with open(schematic_path) as handle:
        drawn = subcircuit(handle.read(), name)
    return simulated == drawn


def refusal(figures):
    shown = ", ".join(f"{name} = {value}" for name, value in figures.items())
    return (f"{shown} from the amplifier's schematic; the row binds on the extracted "
            "amplifier, which this run did not simulate")


def report_extracted(label, measure):
    """Print the figures that measure finds in the run's folder, unless the run
    simulated the amplifier's schematic; the exit code."""
    folder = signoff_dir()
    try:
        figures = measure(folder)
        schematic = is_schematic(os.path.join(folder, "cells.spice"), os.path.join(ROOT, "circuits", "ota.sp"))
    except MeasurementError as error:
        print(f"{label}: {error}")
        return 1
    if schematic:
        print(refusal({name: f"{value:.4g}" for name, value in figures.items()}))
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0
