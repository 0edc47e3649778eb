import numpy as np
import pytest

from synthetic import write_table
from waveforms import MeasurementError, crossings, last_exit, read_table


def test_read_table_columns(tmp_path):
    path = tmp_path / "a.dat"
    time = np.linspace(0, 1e-6, 20)
    write_table(path, {"time": time, "vout": 2 * time, "clock": time})
    table = read_table(str(path), ["vout", "clock"])
    assert np.allclose(table["vout"], 2 * time)


@pytest.mark.parametrize("case", ["garbled.dat", "no_header.dat", "short_row.dat"])
def test_read_table_refuses_bad_files(case):
    import os
    path = os.path.join(os.path.dirname(__file__), "cases", case)
    with pytest.raises(MeasurementError):
        read_table(path, ["vout"], min_rows=2)


def test_read_table_missing_file_and_column(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(str(tmp_path / "none.dat"), ["vout"])
    path = tmp_path / "a.dat"
    write_table(path, {"time": np.linspace(0, 1, 20), "clock": np.zeros(20)})
    with pytest.raises(MeasurementError):
        read_table(str(path), ["vout"])


def test_read_table_time_backwards(tmp_path):
    path = tmp_path / "a.dat"
    time = np.linspace(0, 1, 20)
    time[5] = 0.01
    write_table(path, {"time": time, "vout": time})
    with pytest.raises(MeasurementError):
        read_table(str(path), ["vout"])


def test_crossings_direction():
    time = np.linspace(0, 1, 10001)
    value = np.sin(2 * np.pi * time)
    rising = crossings(time, value, 0.5, +1)
    falling = crossings(time, value, 0.5, -1)
    assert np.allclose(rising, [1 / 12], atol=1e-4)
    assert np.allclose(falling, [5 / 12], atol=1e-4)


def test_last_exit_of_exponential():
    tau = 3e-9
    time = np.linspace(0, 60e-9, 60001)
    value = 1 - np.exp(-time / tau)
    settled = last_exit(time, value, 1.0, 0.01, 0.0)
    assert settled == pytest.approx(tau * np.log(100), rel=1e-3)
    # a waveform that never enters the band can't give a settling time
    with pytest.raises(MeasurementError):
        last_exit(time, value, 2.0, 0.01, 0.0)


def test_last_exit_from_below_and_above():
    time = np.linspace(0, 60e-9, 60001)
    down = 1 + np.exp(-time / 2e-9)
    up = 1 - np.exp(-time / 4e-9)
    assert last_exit(time, down, 1.0, 0.01, 0.0) == pytest.approx(2e-9 * np.log(100), rel=1e-3)
    assert last_exit(time, up, 1.0, 0.01, 0.0) == pytest.approx(4e-9 * np.log(100), rel=1e-3)
