import numpy as np
import pytest

import chopping
import noise_post
from noise_cases import sweep, write_raw
from waveforms import MeasurementError

BAND = (20.0, 20e3)
ZETA_3 = 1.2020569031595942


def spectrum(flicker, white, frequency=None):
    frequency = sweep() if frequency is None else frequency
    return frequency, np.sqrt(flicker / frequency + white)


def test_fit_recovers_flicker_and_white():
    # a corner at 10 kHz, then the terms swapped in size, in both orders
    for flicker, white in [(1e-12, 1e-16), (1e-14, 1e-15)]:
        found = chopping.fit_flicker(*spectrum(flicker, white), BAND)
        assert found == pytest.approx((flicker, white), rel=1e-6)


def test_sum_against_the_closed_form():
    # (8 / pi^2) sum over odd n of (A / (n fc) + B) / n^2 = B + (7 zeta(3) / pi^2) A / fc
    flicker, white, chop = 2e-11, 3e-16, 200e3
    closed = white + 7 * ZETA_3 / np.pi ** 2 * flicker / chop
    assert 7 * ZETA_3 / np.pi ** 2 == pytest.approx(0.8526, abs=1e-4)
    assert chopping.chopped_density(flicker, white, chop) == pytest.approx(closed, rel=1e-5)
    # the flicker term alone is 0.85 A / fc, so a factor of 2 in fc shows
    assert chopping.chopped_density(flicker, 0.0, chop) == pytest.approx(2 * chopping.chopped_density(flicker, 0.0, 2 * chop))
    # white noise passes unchanged
    assert chopping.chopped_density(0.0, white, chop) == pytest.approx(white, rel=1e-5)


def test_band_power_of_a_chopped_device():
    flicker, white, chop = 1e-12, 1e-16, 1e6
    power = chopping.chopped_band_power(*spectrum(flicker, white), chop, BAND)
    expected = (white + 7 * ZETA_3 / np.pi ** 2 * flicker / chop) * (BAND[1] - BAND[0])
    assert power == pytest.approx(expected, rel=1e-5)
    # the static band power is set by the flicker term, 4.8 times higher here
    static = noise_post.band_power(*spectrum(flicker, white))
    assert static > 4 * power


def test_garbled_spectra_fail():
    frequency, density = spectrum(1e-12, 1e-16)
    nan = density.copy()
    nan[30] = np.nan
    negative = density.copy()
    negative[30] = -density[30]
    backwards = frequency.copy()
    backwards[[30, 31]] = backwards[[31, 30]]
    few = (frequency > 900) & (frequency < 1500)
    for bad_frequency, bad_density in [(frequency, nan), (frequency, negative), (backwards, density),
                                       (frequency[few], density[few]), (frequency[:-1], density)]:
        with pytest.raises(MeasurementError):
            chopping.chopped_band_power(bad_frequency, bad_density, 1e6, BAND)


def test_spectrum_that_is_not_flicker_and_white_fails():
    # a pole at 1 kHz in the band
    frequency, density = spectrum(1e-12, 1e-16)
    with pytest.raises(MeasurementError):
        chopping.fit_flicker(frequency, density / np.sqrt(1 + (frequency / 1e3) ** 2), BAND)
    # a bump of twice the power near 2 kHz
    bump = np.sqrt(1 + np.exp(-np.log(frequency / 2e3) ** 2 / 0.1))
    with pytest.raises(MeasurementError, match="misses"):
        chopping.fit_flicker(frequency, density * bump, BAND)


def test_chopping_frequency_must_be_positive():
    with pytest.raises(MeasurementError):
        chopping.chopped_density(1e-12, 1e-16, 0.0)


def write_code(path, frequency):
    write_raw(path, frequency, {"n.xtia.xota.xm1.nsg13_lv_pmos": np.sqrt(1e-12 / frequency + 1e-16),
                                "n.xtia.xota.xm2.nsg13_lv_pmos": np.sqrt(2e-12 / frequency + 1e-16),
                                "n.xtia.xrfp.nr1": 5e-9})


def test_only_the_listed_devices_are_chopped(tmp_path):
    frequency = sweep()
    path = tmp_path / "noise.raw"
    write_code(path, frequency)
    amplifier = {"xm1": "input pair and tail", "xm2": "input pair and tail"}
    total, groups, each = noise_post.code_noise(str(path), amplifier)
    chopped_total, chopped_groups, chopped = noise_post.code_noise(str(path), amplifier, 1e6, ["xtia.xota.xm1"])

    # the resistor and xm2 keep their static band power
    assert chopped["xtia.xrfp.nr1"] == each["xtia.xrfp.nr1"]
    assert chopped["xtia.xota.xm2.nsg13_lv_pmos"] == each["xtia.xota.xm2.nsg13_lv_pmos"]
    assert chopped_groups["Rf"] == groups["Rf"]
    expected = (1e-16 + 7 * ZETA_3 / np.pi ** 2 * 1e-12 / 1e6) * (BAND[1] - BAND[0])
    assert chopped["xtia.xota.xm1.nsg13_lv_pmos"] == pytest.approx(expected, rel=1e-5)
    assert chopped_total == pytest.approx(sum(chopped.values()))
    assert total == pytest.approx(sum(each.values()), rel=1e-6)
    assert chopped_total < total


def test_listed_device_missing_from_the_run_fails(tmp_path):
    path = tmp_path / "noise.raw"
    write_code(path, sweep())
    with pytest.raises(MeasurementError, match="xm7"):
        noise_post.code_noise(str(path), {"xm1": "input pair and tail", "xm2": "input pair and tail"},
                              1e6, ["xtia.xota.xm7"])


def test_list_of_chopped_devices(tmp_path):
    path = tmp_path / "chopped.txt"
    path.write_text("chop_hz = 0\ndevices =\n")
    assert noise_post.read_chopped(str(path)) == (0.0, [])
    path.write_text("chop_hz = 1e6\ndevices = xtia.xota.xm1 xtia.xota.XM2\n")
    assert noise_post.read_chopped(str(path)) == (1e6, ["xtia.xota.xm1", "xtia.xota.xm2"])
    for broken in ["chop_hz = 0\n", "chop_hz = fast\ndevices =\n", "chop_hz = 0\ndevices = xtia.xota.xm1\n",
                   "chop_hz = 1e6\nchop_hz = 2e6\ndevices =\n", "chop_hz 1e6\ndevices =\n"]:
        path.write_text(broken)
        with pytest.raises(MeasurementError):
            noise_post.read_chopped(str(path))
    with pytest.raises(MeasurementError):
        noise_post.read_chopped(str(tmp_path / "none.txt"))
