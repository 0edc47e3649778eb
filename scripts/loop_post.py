"""Phase margins, crossover and DC gain of a loop run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ota_view import ROOT, is_schematic, refusal  # noqa: E402
from waveforms import MeasurementError, read_table, signoff_dir  # noqa: E402

# mid-scale first: the crossover and DC gain are given there
CODES = ["101010", "000000", "111111"]


def read_loop(path):
    """Frequency and the complex differential and common-mode return ratios."""
    table = read_table(path, ["tdm_re", "tdm_im", "tcm_re", "tcm_im"], min_rows=20, scale="frequency")
    frequency = table["frequency"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: the frequency does not rise")
    return (frequency,
            table["tdm_re"] + 1j * table["tdm_im"],
            table["tcm_re"] + 1j * table["tcm_im"])


def crossover(frequency, gain):
    """Frequency and phase (degrees) of the first downward 0 dB crossing."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError("the loop gain is below 0 dB at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise MeasurementError("the loop gain never falls to 0 dB")
    upper = below[0]
    lower = upper - 1

    # interpolate in log frequency and dB, and in the unwrapped phase
    decibels = 20 * np.log10(magnitude[[lower, upper]])
    share = decibels[0] / (decibels[0] - decibels[1])
    phase = np.degrees(np.unwrap(np.angle(gain[[lower, upper]])))
    frequency_0db = frequency[lower] * (frequency[upper] / frequency[lower]) ** share
    return frequency_0db, phase[0] + share * (phase[1] - phase[0])


def phase_margin(frequency, gain):
    """180 degrees plus the phase at the crossing, taken in (-360, 0]."""
    _, phase = crossover(frequency, gain)
    wrapped = phase - 360 * np.ceil(phase / 360)
    return 180 + wrapped


def measure(folder):
    figures = {}
    differential, common = [], []
    for code in CODES:
        frequency, tdm, tcm = read_loop(os.path.join(folder, f"loop_{code}.dat"))
        differential.append(phase_margin(frequency, tdm))
        common.append(phase_margin(frequency, tcm))
        if code == CODES[0]:
            figures["ugf_mhz"] = crossover(frequency, tdm)[0] / 1e6
            figures["dc_gain_db"] = 20 * np.log10(np.abs(tdm[0]))
    figures["pm_deg"] = min(differential)
    figures["cmfb_pm_deg"] = min(common)
    return figures


def main():
    folder = signoff_dir()
    try:
        figures = measure(folder)
        schematic = is_schematic(os.path.join(folder, "cells.spice"), os.path.join(ROOT, "circuits", "ota.sp"))
    except MeasurementError as error:
        print(f"loop_post: {error}")
        return 1
    if schematic:
        print(refusal({name: f"{value:.4g}" for name, value in figures.items()}))
        return 1
    for name in ["pm_deg", "cmfb_pm_deg", "ugf_mhz", "dc_gain_db"]:
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
