"""In-band noise of a chopped device from its static .noise spectrum."""

import numpy as np

from waveforms import MeasurementError

# odd harmonics summed; the rest of the white part's sum is below 1e-5 of it
HARMONICS = 100001
# the fit must follow every point of the band this closely
FIT_TOLERANCE = 0.1


def fit_flicker(frequency, density, band):
    """A and B of density^2 = A / f + B over the band, each point weighted by its own size."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise MeasurementError("the frequencies and densities differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("a frequency or density is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies are not positive and rising")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")

    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 5:
        raise MeasurementError(f"only {np.count_nonzero(inside)} points in the band to fit A / f + B")
    power = density[inside] ** 2
    if np.any(power <= 0):
        raise MeasurementError("a noise density in the band is zero")
    basis = np.column_stack([1 / frequency[inside], np.ones(np.count_nonzero(inside))]) / power[:, None]
    (flicker, white), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)

    # a term that comes out slightly negative is nothing but rounding
    floor = 1e-9 * np.max(power)
    if flicker < -floor * band[0] or white < -floor:
        raise MeasurementError(f"the fit gives A = {flicker:.3g}, B = {white:.3g}; a term is negative")
    flicker, white = max(flicker, 0.0), max(white, 0.0)
    miss = np.max(np.abs((flicker / frequency[inside] + white) / power - 1))
    if miss > FIT_TOLERANCE:
        raise MeasurementError(f"A / f + B misses the spectrum by {100 * miss:.0f}% in the band")
    return float(flicker), float(white)


def chopped_density(flicker, white, chop):
    """Density^2 at baseband after chopping at chop: (8 / pi^2) times the sum of S(n chop) / n^2 over odd n."""
    if chop <= 0:
        raise MeasurementError("the chopping frequency is not positive")
    odd = np.arange(1, HARMONICS + 1, 2, dtype=float)
    spectrum = flicker / (odd * chop) + white
    return float(8 / np.pi ** 2 * np.sum(spectrum / odd ** 2))


def chopped_band_power(frequency, density, chop, band):
    """Band power of a chopped device, its density^2 flat over the band."""
    flicker, white = fit_flicker(frequency, density, band)
    return chopped_density(flicker, white, chop) * (band[1] - band[0])
