"""Gain, droop, attenuation, corners and Q of the stage's AC response."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import MeasurementError, read_table, report  # noqa: E402

MODES = ["audio", "wide"]
BAND = (20.0, 20e3)
REFERENCE = 1e3


def read_response(path):
    """Frequency and complex gain of one mode's run."""
    table = read_table(path, ["gain_re", "gain_im"], min_rows=20, scale="frequency")
    frequency = table["frequency"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: the frequency does not rise")
    return frequency, table["gain_re"] + 1j * table["gain_im"]


def decibels_at(frequency, gain, at):
    """Gain in dB at one frequency, interpolated in log frequency."""
    if at < frequency[0] or at > frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the record ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(np.abs(gain))))


def band_deviation(frequency, gain, reference_db):
    """Largest |gain - reference| in dB over the audio band."""
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if frequency[0] > BAND[0] or frequency[-1] < BAND[1] or np.count_nonzero(inside) < 10:
        raise MeasurementError("the record does not cover the audio band")
    return float(np.max(np.abs(20 * np.log10(np.abs(gain[inside])) - reference_db)))


def corner(frequency, gain, reference_db):
    """First frequency above 1 kHz where the gain falls 3 dB below the reference."""
    decibels = 20 * np.log10(np.abs(gain)) - reference_db
    start = np.searchsorted(frequency, REFERENCE)
    below = np.nonzero(decibels[start:] <= -3)[0]
    if not len(below):
        raise MeasurementError("the gain never falls 3 dB")
    upper = start + below[0]
    lower = upper - 1
    share = (decibels[lower] + 3) / (decibels[lower] - decibels[upper])
    return float(frequency[lower] * (frequency[upper] / frequency[lower]) ** share)


def fit_second_order(frequency, gain, corner_hz):
    """w0 and Q of K w0^2 / (s^2 + s w0/Q + w0^2), fitted up to twice the corner.

    1/H = a s^2 + b s + c is linear in a, b and c, so the fit is a least-squares
    solve on the real and imaginary parts; w0^2 = c/a and Q = sqrt(a c)/b.
    s is taken in units of the corner to keep the system well conditioned.
    """
    use = frequency <= 2 * corner_hz
    if np.count_nonzero(use) < 10:
        raise MeasurementError("too few points below twice the corner for the fit")
    s = 1j * frequency[use] / corner_hz
    inverse = 1 / gain[use]
    # weight each point by |H| so that the passband and the corner count alike
    weight = np.abs(gain[use])
    basis = np.column_stack([s**2, s, np.ones_like(s)]) * weight[:, None]
    target = inverse * weight
    system = np.vstack([basis.real, basis.imag])
    solution, *_ = np.linalg.lstsq(system, np.concatenate([target.real, target.imag]), rcond=None)
    a, b, c = solution
    if a * c <= 0 or b * c <= 0:
        raise MeasurementError("the response is not a stable second-order low-pass")
    return corner_hz * np.sqrt(c / a), float(np.sqrt(a * c) / abs(b))


def measure(folder):
    responses = {mode: read_response(os.path.join(folder, f"lpf_response_{mode}.dat")) for mode in MODES}
    frequency, gain = responses["audio"]
    reference = decibels_at(frequency, gain, REFERENCE)
    wide_frequency, wide_gain = responses["wide"]
    fc_audio = corner(frequency, gain, reference)
    fc_wide = corner(wide_frequency, wide_gain, decibels_at(wide_frequency, wide_gain, REFERENCE))
    return {
        "gain_db": reference,
        "droop_db": band_deviation(frequency, gain, reference),
        "droop_wide_db": band_deviation(wide_frequency, wide_gain, reference),
        "att_2m5_db": reference - decibels_at(frequency, gain, 2.5e6),
        "att_5m_db": reference - decibels_at(frequency, gain, 5e6),
        "fc_audio_khz": fc_audio / 1e3,
        "fc_wide_mhz": fc_wide / 1e6,
        "q_audio": fit_second_order(frequency, gain, fc_audio)[1],
        "q_wide": fit_second_order(wide_frequency, wide_gain, fc_wide)[1],
    }


def main():
    return report("lpf_response_post", measure)


if __name__ == "__main__":
    sys.exit(main())
