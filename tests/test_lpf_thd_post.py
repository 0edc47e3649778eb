import numpy as np
import pytest

import lpf_thd_post
from synthetic import write_table
from waveforms import MeasurementError


def record(second, third, stop=2.5e-3, step=0.5e-6, phase=0.3):
    """A 0.4 V sine at 1 kHz with given 2nd and 3rd harmonics (relative amplitudes)."""
    time = np.arange(0, stop + step / 2, step)
    angle = 2 * np.pi * 1e3 * time + phase
    return time, 0.4 * (np.sin(angle) + second * np.sin(2 * angle) + third * np.cos(3 * angle))


def write_modes(folder, audio, wide):
    for mode, (time, value) in (("audio", audio), ("wide", wide)):
        write_table(folder / f"lpf_thd_{mode}.dat", {"time": time, "out": value})


def test_known_harmonics(tmp_path):
    write_modes(tmp_path, record(1e-4, 3e-5), record(1e-5, 0))
    figures = lpf_thd_post.measure(str(tmp_path))
    assert figures["thd_audio_db"] == pytest.approx(10 * np.log10(1e-8 + 9e-10), abs=0.01)
    assert figures["thd_wide_db"] == pytest.approx(-100, abs=0.01)
    assert figures["thd_db"] == figures["thd_audio_db"]


def test_worst_mode_in_either_order(tmp_path):
    write_modes(tmp_path, record(1e-5, 0), record(1e-4, 0))
    assert lpf_thd_post.measure(str(tmp_path))["thd_db"] == pytest.approx(-80, abs=0.01)


def test_clean_sine_has_a_low_floor():
    time, value = record(0, 0)
    assert lpf_thd_post.thd_db(time, value) < -140


def test_record_cut_short_fails(tmp_path):
    write_modes(tmp_path, record(1e-4, 0, stop=1.5e-3), record(1e-4, 0))
    with pytest.raises(MeasurementError):
        lpf_thd_post.measure(str(tmp_path))


def test_coarse_record_fails():
    time, value = record(1e-4, 0, step=20e-6)
    with pytest.raises(MeasurementError):
        lpf_thd_post.thd_db(time, value)


def test_missing_file_fails(tmp_path):
    write_modes(tmp_path, record(1e-4, 0), record(1e-4, 0))
    (tmp_path / "lpf_thd_audio.dat").unlink()
    with pytest.raises(MeasurementError):
        lpf_thd_post.measure(str(tmp_path))
