"""Phase margins, crossovers and low-frequency loop gains of the stage's two loops in both modes and at both ends of its load."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop_post import MODES as LOOPS, crossing_margins, crossover, phase_margin, read_probes, return_ratio  # noqa: E402
from waveforms import MeasurementError, report  # noqa: E402

MODES = ["audio", "wide"]
LOADS = ["heavy", "light"]


def gain_at(frequency, gain, at):
    """Loop gain magnitude in dB at one frequency, interpolated in log frequency."""
    if at < frequency[0] or at > frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the record")
    return float(np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(np.abs(gain))))


def measure(folder):
    figures = {}
    margins = {loop: [] for loop in LOOPS}
    for load in LOADS:
        for mode in MODES:
            case = f"{load}_{mode}"
            for loop, sign in LOOPS.items():
                frequency, probes = read_probes(os.path.join(folder, f"lpf_loop_{case}_{loop}.dat"))
                gain = return_ratio(probes, sign)
                try:
                    margin = min(phase_margin(frequency, gain), *crossing_margins(frequency, gain))
                except MeasurementError as error:
                    raise MeasurementError(f"{load} load, {mode} mode, {loop}: {error}") from None
                margins[loop].append(margin)
                prefix = f"cm_{case}" if loop == "cm" else case
                figures[f"{prefix}_pm_deg"] = margin
                figures[f"{prefix}_ugf_mhz"] = crossover(frequency, gain)[0] / 1e6
                if loop == "dm":
                    figures[f"{case}_gain_1k_db"] = gain_at(frequency, gain, 1e3)
    return {"pm_deg": min(margins["dm"]), "cm_pm_deg": min(margins["cm"]), **figures}


def main():
    return report("lpf_loop_post", measure)


if __name__ == "__main__":
    sys.exit(main())
