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


def printed_figures(log_path, names):
    """Figures that the deck printed as name = number."""
    figures = {}
    if os.path.isfile(log_path):
        with open(log_path) as handle:
            for line in handle:
                match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
                if match and match.group(1) in names:
                    figures[match.group(1)] = match.group(2)
    return figures


def main():
    folder = signoff_dir()
    try:
        schematic = is_schematic(os.path.join(folder, "cells.spice"), os.path.join(ROOT, "circuits", "ota.sp"))
    except MeasurementError as error:
        print(f"ota_view: {error}")
        return 1
    if schematic:
        names = ["pm_deg", "cmfb_pm_deg", "ugf_mhz", "dc_gain_db"]
        print(refusal(printed_figures(os.path.join(folder, "run.log"), names)))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
