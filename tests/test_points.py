import numpy as np
import pytest

from points import read_points
from waveforms import MeasurementError


def write(tmp_path, text):
    path = tmp_path / "points.dat"
    path.write_text(text)
    return str(path)


def test_rows_under_repeated_headers(tmp_path):
    path = write(tmp_path, " v(vdd) code tap\n 1.2 0 1e-6\n v(vdd) code tap\n 1.2 1 2e-6\n")
    rows = read_points(path, ["tap", "code"], count=2)
    assert np.allclose(rows["tap"], [1e-6, 2e-6])
    assert list(rows["code"]) == [0, 1]


@pytest.mark.parametrize("text, message", [
    (" v(vdd) code tap\n 1.2 0 1e-6\n v(vdd) code other\n 1.2 1 2e-6\n", "header differs"),
    (" 1.2 0 1e-6\n", "before any header"),
    (" v(vdd) code tap\n 1.2 0\n", "2 fields"),
    (" v(vdd) code tap\n", "no rows"),
])
def test_garbled_files_fail(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_points(write(tmp_path, text), ["tap"])


def test_row_count_and_names_are_checked(tmp_path):
    path = write(tmp_path, " v(vdd) code tap\n 1.2 0 1e-6\n")
    with pytest.raises(MeasurementError, match="expected 2"):
        read_points(path, ["tap"], count=2)
    with pytest.raises(MeasurementError, match="no column branch"):
        read_points(path, ["branch"])
    with pytest.raises(MeasurementError, match="no data file"):
        read_points(str(tmp_path / "none.dat"), ["tap"])
