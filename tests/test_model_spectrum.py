import os

import numpy as np
import pytest

import model_spectrum
from fir import UNITS, notch_db
from waveforms import MeasurementError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def test_modulator_follows_a_dc_input():
    bits = model_spectrum.modulate(np.full(20000, 0.25))
    assert np.mean(2 * bits - 1) == pytest.approx(0.25, abs=1e-3)
    bits = model_spectrum.modulate(np.full(20000, -0.25))
    assert np.mean(2 * bits - 1) == pytest.approx(-0.25, abs=1e-3)


def test_modulator_overload_fails():
    with pytest.raises(MeasurementError):
        model_spectrum.modulate(np.full(1000, 1.5))


def test_tone_and_sndr_known():
    clocks = model_spectrum.CLOCKS
    generator = np.random.default_rng(2)
    signal = 0.2 * np.sin(2 * np.pi * 1e3 * np.arange(clocks) / 20e6)
    noise = 1e-3 * generator.standard_normal(clocks)
    results = model_spectrum.figures(signal + noise, full_scale=0.8)
    # a 0.2 V sine against 0.4 V
    assert results["tone_dbfs"] == pytest.approx(-6.02, abs=0.05)
    # the band holds 20 kHz of the 10 MHz over which the noise spreads
    expected = 10 * np.log10((0.2 ** 2 / 2) / (1e-6 * 20e3 / 10e6))
    assert results["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_double_full_scale_lowers_the_tone_6_db():
    signal = 0.2 * np.sin(2 * np.pi * 1e3 * np.arange(model_spectrum.CLOCKS) / 20e6)
    signal += 1e-4 * np.random.default_rng(3).standard_normal(len(signal))
    assert model_spectrum.figures(signal, 1.6)["tone_dbfs"] == pytest.approx(-12.04, abs=0.05)


def test_tone_off_bin_fails():
    signal = np.sin(2 * np.pi * 1e3 * np.arange(130_001) / 20e6)
    with pytest.raises(MeasurementError, match="bin"):
        model_spectrum.figures(signal, 2.0)


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        model_spectrum.figures(np.zeros(100), 2.0)


def test_fir_response():
    frequencies = np.array([0.0, 10e6])
    nominal = model_spectrum.fir_response_db(UNITS, frequencies)
    assert nominal[0] == pytest.approx(0.0)
    assert nominal[1] < -200
    weights = UNITS * np.array([1.0, 1.0, 1.01, 1.0, 1.0, 1.0])
    assert model_spectrum.fir_response_db(weights, frequencies)[1] == pytest.approx(-notch_db(weights), abs=1e-6)


def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# from a run\ncode 0 15\ncode 1 16\ncode 2 16\ncode 3 17\ncode 4 16\ncode 5 14\n")
    assert model_spectrum.read_codes(str(path)) == [15, 16, 16, 17, 16, 14]


@pytest.mark.parametrize("text", ["code 0 15\ncode 3 17\n",
                                  "code 0 15\ncode 1 16\ncode 2 16\ncode 3 32\ncode 4 16\ncode 5 14\n",
                                  "code 0 15\ncode 1 x\n"])
def test_incomplete_or_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model_spectrum.read_codes(str(path))


def test_read_parameters_of_the_tt_run():
    transimpedance, currents, stage = model_spectrum.read_parameters(os.path.join(ROOT, "model", "tt_parameters.txt"))
    assert transimpedance == pytest.approx(1600, rel=0.01)
    # the audio mode near 420 kHz, the waveform mode near 2 MHz
    assert 300e3 < stage["w0"][0] / (2 * np.pi) < 600e3
    assert 1.2e6 < stage["w0"][1] / (2 * np.pi) < 3e6
    # tap 2 at code 16 is 156 units of about 0.5 uA
    assert currents[2, 16] == pytest.approx(78e-6, rel=0.03)
    assert currents[0, 16] < currents[1, 16] < currents[2, 16]


def test_parameters_without_a_stage_value_fail(tmp_path):
    with open(os.path.join(ROOT, "model", "tt_parameters.txt")) as handle:
        lines = [line for line in handle if not line.startswith("stage_q 1 ")]
    path = tmp_path / "parameters.txt"
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="stage_q"):
        model_spectrum.read_parameters(str(path))
