import numpy as np
import pytest

import lpf_response_post
from synthetic import write_table
from waveforms import MeasurementError

# 50 points a decade from 10 Hz to 20 MHz, as the deck's ac analyses
FREQUENCY = np.logspace(1, np.log10(2e7), int(50 * np.log10(2e6)) + 1)


def low_pass(corner, quality, gain=1.0, frequency=FREQUENCY):
    s = 1j * frequency / corner
    return gain / (s**2 + s / quality + 1)


def write_modes(folder, audio, wide, frequency=FREQUENCY):
    for mode, gain in (("audio", audio), ("wide", wide)):
        write_table(folder / f"lpf_response_{mode}.dat",
                    {"frequency": frequency, "gain_re": gain.real, "gain_im": gain.imag})


def test_butterworth_figures(tmp_path):
    write_modes(tmp_path, low_pass(420e3, 0.7071), low_pass(2e6, 0.7071, gain=0.995))
    figures = lpf_response_post.measure(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["fc_audio_khz"] == pytest.approx(420, rel=2e-3)
    assert figures["fc_wide_mhz"] == pytest.approx(2.0, rel=2e-3)
    assert figures["q_audio"] == pytest.approx(0.7071, rel=1e-3)
    assert figures["q_wide"] == pytest.approx(0.7071, rel=1e-3)
    # 40 log10(f/fc) far above the corner
    assert figures["att_5m_db"] == pytest.approx(40 * np.log10(5e6 / 420e3), abs=0.05)
    assert figures["att_2m5_db"] == pytest.approx(10 * np.log10(1 + (2.5e6 / 420e3) ** 4), abs=0.05)
    # the waveform mode is judged against the audio mode's gain at 1 kHz
    assert figures["droop_wide_db"] == pytest.approx(-20 * np.log10(0.995), abs=1e-3)
    assert figures["droop_db"] < 1e-3


def test_quality_and_droop_follow_a_peaked_response(tmp_path):
    write_modes(tmp_path, low_pass(100e3, 2.0, gain=-0.5), low_pass(2e6, 0.5))
    figures = lpf_response_post.measure(str(tmp_path))
    assert figures["q_audio"] == pytest.approx(2.0, rel=1e-3)
    assert figures["q_wide"] == pytest.approx(0.5, rel=1e-3)
    at = np.array([1e3, 20e3])
    reference, edge = 20 * np.log10(np.abs(low_pass(100e3, 2.0, gain=-0.5, frequency=at)))
    assert figures["gain_db"] == pytest.approx(reference, abs=1e-4)
    assert figures["droop_db"] == pytest.approx(edge - reference, rel=0.02)


def test_missing_mode_fails(tmp_path):
    write_modes(tmp_path, low_pass(420e3, 0.7071), low_pass(2e6, 0.7071))
    (tmp_path / "lpf_response_wide.dat").unlink()
    with pytest.raises(MeasurementError):
        lpf_response_post.measure(str(tmp_path))


def test_record_cut_short_fails(tmp_path):
    short = FREQUENCY[FREQUENCY < 3e6]
    write_modes(tmp_path, low_pass(420e3, 0.7071, frequency=short), low_pass(2e6, 0.7071, frequency=short),
                frequency=short)
    with pytest.raises(MeasurementError):
        lpf_response_post.measure(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    write_modes(tmp_path, low_pass(420e3, 0.7071), low_pass(2e6, 0.7071))
    path = tmp_path / "lpf_response_audio.dat"
    path.write_text(path.read_text().replace("e+0", "x+0", 1))
    with pytest.raises(MeasurementError):
        lpf_response_post.measure(str(tmp_path))
