"""Output headroom and the saturation margins of the output stage and the tail at both full-scale codes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from points import read_points, report_all  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

COLUMNS = ["code", "supply", "out_p", "out_n", "tail", "drive_vdsat_p", "load_vdsat_p", "drive_vdsat_n",
           "load_vdsat_n", "tail_vdsat"]


def measure(path):
    rows = read_points(path, COLUMNS, count=2)
    if sorted(rows["code"]) != [0, 63]:
        raise MeasurementError(f"codes {rows['code']} instead of 0 and 63")
    supply = rows["supply"]
    if np.any(supply <= 0):
        raise MeasurementError("no supply")
    margins, saturation = [], []
    for side in "pn":
        out = rows[f"out_{side}"]
        margins += [out, supply - out]
        # PMOS driver from the supply, NMOS load to ground
        saturation += [supply - out - np.abs(rows[f"drive_vdsat_{side}"]), out - np.abs(rows[f"load_vdsat_{side}"])]
    tail = supply - rows["tail"] - np.abs(rows["tail_vdsat"])
    return {"out_margin_v": float(np.min(margins)), "sat_margin_mv": 1e3 * float(np.min(saturation)),
            "tail_margin_mv": 1e3 * float(np.min(tail))}


def main():
    return report_all("oppoint_post", measure, "oppoint.dat")


if __name__ == "__main__":
    sys.exit(main())
