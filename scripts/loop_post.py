"""Return ratios by Tian's method, phase margins, crossover and DC gain of a loop run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ota_view import report_extracted  # noqa: E402
from waveforms import MeasurementError, read_table  # noqa: E402

# mid-scale first: the crossover and DC gain are given there
CODES = ["101010", "000000", "111111"]
# sign of the n-side probe against the p side
MODES = {"dm": -1, "cm": 1}
QUANTITIES = ["outp", "outn", "fbp", "fbn", "iprbp", "iprbn"]

# Bode's gain-phase relation is judged from half a decade above the record's
# start, where the extrapolated low end no longer matters, to a decade below
# crossover, away from the excess phase of the high-frequency poles and zeros.
# The loop and stage benches keep within 2.7 degrees of it at the four corners,
# and an open-loop right-half-plane pole below crossover misses it by tens.
BODE_START = np.sqrt(10)
BODE_STOP = 0.1
BODE_TOLERANCE = 10.0
THINNED_DENSITY = 50


def read_probes(path):
    """Frequency and the complex probe quantities of one mode's two runs."""
    names = [f"{quantity}_{part}" for quantity in QUANTITIES for part in ("re", "im")]
    table = read_table(path, names, min_rows=20, scale="frequency")
    frequency = table["frequency"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: the frequency does not rise")
    probes = {quantity: table[f"{quantity}_re"] + 1j * table[f"{quantity}_im"] for quantity in QUANTITIES}
    return frequency, probes


def return_ratio(probes, sign):
    """Tian's return ratio of the mode whose n-side probes carry sign times the p side.

    The voltage run gives Tv = -v(out) / v(fb) across the probes; the current run,
    one unit into each fb node, gives Ti from the share that flows back through the
    probes into the drivers. T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    outputs = probes["outp"] + sign * probes["outn"]
    feedback = probes["fbp"] + sign * probes["fbn"]
    if np.any(feedback == 0):
        raise MeasurementError("a probe's far side does not move in the voltage run")
    voltage_ratio = -outputs / feedback
    current = probes["iprbp"] + sign * probes["iprbn"]
    current_ratio = -current / (2 + current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def check_nyquist(gain):
    """Refuse a return ratio whose Bode margin is not a margin.

    Negative feedback needs T near the positive real axis at the lowest frequency,
    and 1 + T must not circle the origin over the record (with its mirror image),
    which it does once for each open-loop right-half-plane pole of a stable loop.
    """
    if abs(np.degrees(np.angle(gain[0]))) > 45:
        raise MeasurementError(f"the loop is not negative at the lowest frequency (T = {gain[0]:.3g})")
    turns = np.unwrap(np.angle(1 + gain))
    circles = 2 * (turns[-1] - turns[0]) / (2 * np.pi)
    if abs(circles) > 0.5:
        raise MeasurementError(f"1 + T circles the origin {circles:+.2f} times: the loop has an open-loop "
                               "right-half-plane pole and its phase margin is not a margin")


def bode_weight(x):
    """Integral of ln coth(|t| / 2) from 0 to x, odd in x; it tends to pi^2 / 4."""
    x = np.asarray(x, dtype=float)
    size = np.abs(x)
    result = np.empty_like(size)

    # below 1 from the series of -1 / sinh(t), the integrand's derivative,
    # above it from ln coth(t / 2) = 2 (e^-t + e^-3t / 3 + e^-5t / 5 + ...)
    near = size < 1
    t = np.maximum(size[near], 1e-300)
    result[near] = np.where(size[near] > 0, t * np.log(2 / t) + t + t ** 3 / 36 - 7 * t ** 5 / 7200
                            + 31 * t ** 7 / 635040 - 127 * t ** 9 / 43545600, 0.0)
    odd = np.arange(1, 40, 2, dtype=float)
    result[~near] = np.pi ** 2 / 4 - 2 * (np.exp(-np.outer(size[~near], odd)) / odd ** 2).sum(axis=1)
    return np.sign(x) * result


def minimum_phase(frequency, magnitude, at):
    """Phase in degrees at the frequencies at of the minimum-phase loop with this magnitude.

    ln|T| is taken as straight between points in log frequency and carried on
    with its end slopes beyond the record.
    """
    logs = np.log(frequency)
    slopes = np.diff(np.log(magnitude)) / np.diff(logs)
    weights = bode_weight(logs[None, :] - np.log(np.atleast_1d(at))[:, None])
    total = np.diff(weights, axis=1) @ slopes
    total += slopes[0] * (weights[:, 0] + np.pi ** 2 / 4) + slopes[-1] * (np.pi ** 2 / 4 - weights[:, -1])
    return np.degrees(total / np.pi)


def check_gain_phase(frequency, gain):
    """Refuse a loop whose phase below crossover is not the one its magnitude gives.

    An open-loop right-half-plane pole without an encirclement of -1 leaves
    the winding count at zero, but it turns the phase the wrong way for the
    magnitude's slope. Returns the largest difference in degrees.
    """
    crossing, _ = crossover(frequency, gain)

    # The integral holds a term for every pair of points, so a fine record is
    # thinned to about 50 points a decade first; the judged range lies well
    # below the narrow features that a fine grid is run for.
    density = (len(frequency) - 1) / np.log10(frequency[-1] / frequency[0])
    step = max(1, int(density // THINNED_DENSITY))
    frequency, gain = frequency[::step], gain[::step]
    judged = (frequency >= BODE_START * frequency[0]) & (frequency <= BODE_STOP * crossing)
    if np.count_nonzero(judged) < 2:
        raise MeasurementError(f"the record starts too close to the crossover at {crossing:.3g} Hz "
                               "to judge the phase against the magnitude")
    expected = minimum_phase(frequency, np.abs(gain), frequency[judged])
    actual = np.degrees(np.unwrap(np.angle(gain)))[judged]
    worst = int(np.argmax(np.abs(actual - expected)))
    difference = float(actual[worst] - expected[worst])
    if abs(difference) > BODE_TOLERANCE:
        raise MeasurementError(f"the phase at {frequency[judged][worst]:.3g} Hz is {actual[worst]:.1f} degrees "
                               f"where the magnitude's slope gives {expected[worst]:.1f}: the loop is not "
                               "minimum-phase, and its margin is not a margin")
    return difference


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


def crossing_margins(frequency, gain):
    """Angle in degrees between T and -1 at every 0 dB crossing of the record.

    A resonance past the first crossover can lift the loop back above 0 dB;
    its crossings' margins count as much as the first one's. The angle is
    taken either way round, because such a crossing may lie on either side.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    decibels = 20 * np.log10(magnitude)
    margins = []
    for lower in np.nonzero(np.diff(np.sign(decibels)) != 0)[0]:
        share = decibels[lower] / (decibels[lower] - decibels[lower + 1])
        crossing = phase[lower] + share * (phase[lower + 1] - phase[lower])
        margins.append(180 - abs(crossing - 360 * np.round(crossing / 360)))
    return margins


def phase_margin(frequency, gain):
    """180 degrees plus the phase at the crossing, taken in (-360, 0]."""
    check_nyquist(gain)
    check_gain_phase(frequency, gain)
    _, phase = crossover(frequency, gain)
    wrapped = phase - 360 * np.ceil(phase / 360)
    return 180 + wrapped


def measure(folder):
    figures = {}
    margins = {mode: [] for mode in MODES}
    for code in CODES:
        for mode, sign in MODES.items():
            frequency, probes = read_probes(os.path.join(folder, f"loop_{code}_{mode}.dat"))
            gain = return_ratio(probes, sign)
            try:
                margins[mode].append(phase_margin(frequency, gain))
            except MeasurementError as error:
                raise MeasurementError(f"code {code}, {mode}: {error}") from None
            if code == CODES[0] and mode == "dm":
                figures["ugf_mhz"] = crossover(frequency, gain)[0] / 1e6
                figures["dc_gain_db"] = 20 * np.log10(np.abs(gain[0]))
            if code == CODES[0] and mode == "cm":
                figures["cm_dc_gain_db"] = 20 * np.log10(np.abs(gain[0]))
    return {"pm_deg": min(margins["dm"]), "cmfb_pm_deg": min(margins["cm"]), **figures}


def main():
    return report_extracted("loop_post", measure)


if __name__ == "__main__":
    sys.exit(main())
