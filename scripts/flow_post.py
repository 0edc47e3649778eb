"""Figures of the routed logic: route violations, worst slack over the slow and fast corners, power and area.

The timing report has one block a corner, written by flow/report.tcl:

    corner slow
    setup_slack_ns 2.8150
    hold_slack_ns 0.5175
    tap_hold_slack_ns 0.6120
    tap_hold_required_ns 0.5310
    power_uw 74.6452
    registers 61
    clocked_registers 8
    core_area_um2 13118.11
    cell_area_um2 7370.09

The tap lines are the worst hold path into d[*] and cal[*], or none when either
group has no constrained hold path. Power is that after calibration, with the
controller's clock gate shut, and clocked_registers counts the registers whose
clock still runs then.
"""

import json
import math
import sys

KEYS = ("setup_slack_ns", "hold_slack_ns", "tap_hold_slack_ns", "tap_hold_required_ns",
        "power_uw", "registers", "clocked_registers", "core_area_um2", "cell_area_um2")
COUNT_KEYS = ("registers", "clocked_registers")
TAP_KEYS = ("tap_hold_slack_ns", "tap_hold_required_ns")
TIMED_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"

# OpenSTA reports an endpoint-free design with a slack near 1e30
SLACK_LIMIT = 1e6


class ReportError(Exception):
    """A report that can't give the figure it was asked for."""


def read_corners(path):
    """Every corner block of the timing report, as {corner: {key: value}}."""
    corners = {}
    current = None
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
        key, text = fields
        if key == "corner":
            if text in corners:
                raise ReportError(f"{path}:{number}: corner {text} twice")
            current = corners[text] = {}
            continue
        if current is None:
            raise ReportError(f"{path}:{number}: {key} before any corner")
        if key not in KEYS:
            raise ReportError(f"{path}:{number}: unknown figure {key}")
        if key in current:
            raise ReportError(f"{path}:{number}: {key} twice in corner")
        if key in TAP_KEYS and text == "none":
            current[key] = None
            continue
        if key in COUNT_KEYS:
            if not text.isdigit():
                raise ReportError(f"{path}:{number}: {key} is not a count: {text!r}")
            current[key] = int(text)
            continue
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: {key} is not a number: {text!r}")
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {key} is {text}")
        current[key] = value
    for name, figures in corners.items():
        missing = [key for key in KEYS if key not in figures]
        if missing:
            raise ReportError(f"{path}: corner {name} lacks {', '.join(missing)}")
    return corners


def route_violations(path):
    """Violations left after detailed routing, from the flow's route metrics."""
    try:
        metrics = json.load(open(path))
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}")
    except ValueError as error:
        raise ReportError(f"{path} is not JSON: {error}")
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"{path}: no count of route violations")
    return count


def figures(timing_path, route_path):
    corners = read_corners(timing_path)
    for name in TIMED_CORNERS + (POWER_CORNER,):
        if name not in corners:
            raise ReportError(f"{timing_path}: no corner {name}")
    result = {"route_violations": route_violations(route_path)}
    for kind in ("setup", "hold"):
        key = f"{kind}_slack_ns"
        for name in TIMED_CORNERS:
            slack = corners[name][key]
            if abs(slack) >= SLACK_LIMIT:
                raise ReportError(f"{timing_path}: no constrained {kind} path at corner {name}")
            result[f"{kind}_slack_{name}_ns"] = slack
        result[key] = min(corners[name][key] for name in TIMED_CORNERS)
    for name in TIMED_CORNERS:
        if any(corners[name][key] is None for key in TAP_KEYS):
            raise ReportError(f"{timing_path}: no hold path reaches d[*] and cal[*] at corner {name}")
        result[f"tap_hold_slack_{name}_ns"] = corners[name]["tap_hold_slack_ns"]
    worst = min(TIMED_CORNERS, key=lambda name: corners[name]["tap_hold_slack_ns"])
    result["tap_hold_slack_ns"] = corners[worst]["tap_hold_slack_ns"]
    result["tap_hold_required_ns"] = corners[worst]["tap_hold_required_ns"]
    result["logic_power_uw"] = corners[POWER_CORNER]["power_uw"]
    registers = corners[POWER_CORNER]["registers"]
    clocked = corners[POWER_CORNER]["clocked_registers"]
    if clocked > registers:
        raise ReportError(f"{timing_path}: {clocked} clocked registers of {registers}")
    if clocked == registers:
        raise ReportError(f"{timing_path}: every register is clocked in the power report, "
                          "so the controller's clock gate was not shut")
    result["logic_registers"] = registers
    result["logic_clocked_registers"] = clocked
    result["logic_area_um2"] = corners[POWER_CORNER]["core_area_um2"]
    result["logic_cell_area_um2"] = corners[POWER_CORNER]["cell_area_um2"]
    return result


def main(argv):
    if len(argv) != 3:
        print("usage: flow_post.py TIMING_REPORT ROUTE_METRICS")
        return 2
    try:
        result = figures(argv[1], argv[2])
    except ReportError as error:
        print(f"flow_post: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
