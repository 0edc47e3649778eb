import numpy as np
import pytest

import calibrate_post
from synthetic import PERIOD, UNITS, calibrate_bits, clocked, write_table
from waveforms import MeasurementError

WEIGHTS = 1.6e-3 * UNITS


def calibrating(valid_from, release_cycle=2.0, weights=WEIGHTS):
    """Output off by a missing tap 3 until edge valid_from, as while tap 3 is trimmed."""
    bits = calibrate_bits()
    offsets = np.array([0.0 if i >= valid_from else -0.2 for i in range(len(bits))])
    return clocked(bits, weights, low=-0.4, release_cycle=release_cycle, offsets=offsets)


def test_figures_of_a_known_run(tmp_path):
    path = tmp_path / "calibrate.dat"
    write_table(path, calibrating(valid_from=64))
    figures = calibrate_post.measure(str(path))
    # edge 64 lies 64.5 periods from the start and the reset is released at 2
    assert figures["first_valid_cycles"] == pytest.approx(62.5, abs=0.01)
    assert figures["tap_error_pct"] == pytest.approx(0, abs=0.01)
    assert figures["notch_db"] > 100
    assert figures["impulse_fs_v"] == pytest.approx(0.8032, abs=1e-4)


def test_first_valid_follows_the_release(tmp_path):
    path = tmp_path / "calibrate.dat"
    write_table(path, calibrating(valid_from=30, release_cycle=10.0))
    assert calibrate_post.measure(str(path))["first_valid_cycles"] == pytest.approx(20.5, abs=0.01)


def test_small_error_is_valid_and_large_is_not(tmp_path):
    bits = calibrate_bits()
    path = tmp_path / "calibrate.dat"
    # 0.5% of full scale at edge 70 is valid, 2% at edge 70 is not
    for size, expected in [(0.005, 62.5), (0.02, 69.5)]:
        offsets = np.array([-0.2 if i < 64 else 0.0 for i in range(len(bits))])
        offsets[70] += size * WEIGHTS.sum()
        write_table(path, clocked(bits, WEIGHTS, low=-0.4, offsets=offsets))
        assert calibrate_post.measure(str(path))["first_valid_cycles"] == pytest.approx(expected, abs=0.01)


def test_swapped_taps_read_as_swapped(tmp_path):
    path = tmp_path / "calibrate.dat"
    write_table(path, calibrating(valid_from=64, weights=WEIGHTS[[0, 2, 1, 3, 4, 5]]))
    figures = calibrate_post.measure(str(path))
    assert figures["notch_db"] == pytest.approx(20 * np.log10(502 / 154), abs=0.01)
    assert figures["tap_error_pct"] > 90


def test_truncated_waveform_fails(tmp_path):
    table = calibrating(valid_from=64)
    keep = table["time"] < 83 * PERIOD
    path = tmp_path / "calibrate.dat"
    write_table(path, {name: value[keep] for name, value in table.items()})
    with pytest.raises(MeasurementError):
        calibrate_post.measure(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        calibrate_post.measure(str(tmp_path / "calibrate.dat"))


def test_main_reports_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert calibrate_post.main() == 1
    assert "no waveform file" in capsys.readouterr().out
