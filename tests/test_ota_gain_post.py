import numpy as np
import pytest

import ota_gain_post
from synthetic import write_points
from waveforms import MeasurementError


def row(code, gain, frequency_phase=0.0):
    error = 1e-3 * np.exp(1j * frequency_phase)
    out = gain * error
    return {"code": code, "out_re": out.real, "out_im": out.imag, "sum_re": error.real, "sum_im": error.imag}


def measure(tmp_path, rows):
    path = tmp_path / "ota_gain.dat"
    write_points(path, rows, scale="frequency")
    return ota_gain_post.measure(str(path))


def test_one_figure_a_code(tmp_path):
    # the output is inverted against the summing nodes; only the magnitude counts
    gains = measure(tmp_path, [row(42, -500, 0.3), row(0, 250), row(63, 1000)])["dc_gain_db"]
    assert gains == pytest.approx([20 * np.log10(250), 20 * np.log10(500), 60], abs=1e-6)


def test_missing_code_fails(tmp_path):
    with pytest.raises(MeasurementError, match="instead of"):
        measure(tmp_path, [row(42, 500), row(0, 250)])


def test_still_summing_nodes_fail(tmp_path):
    rows = [row(42, 500), row(0, 250), row(63, 1000)]
    rows[1]["sum_re"] = rows[1]["sum_im"] = 0.0
    with pytest.raises(MeasurementError, match="do not move"):
        measure(tmp_path, rows)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_gain_post.main() == 1
