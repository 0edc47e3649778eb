import numpy as np
import pytest

import lpf_mode_post
from synthetic import write_table
from waveforms import MeasurementError

TIME = np.arange(0, 70e-6, 10e-9)


def stepped(kicks, taus, level=0.2):
    """A level that each mode edge kicks and that decays back with its own time constant."""
    value = np.full_like(TIME, level)
    for edge, kick, tau in zip(lpf_mode_post.EDGES, kicks, taus):
        after = TIME >= edge
        value[after] += kick * np.exp(-(TIME[after] - edge) / tau)
    return value


def test_kick_and_settling(tmp_path):
    path = tmp_path / "lpf_mode.dat"
    write_table(path, {"time": TIME, "out": stepped([8e-3, -2e-3], [1e-6, 0.5e-6])})
    figures = lpf_mode_post.measure(str(path))
    assert figures["mode_step_mv"] == pytest.approx(8, rel=1e-3)
    assert figures["mode_settle_us"] == pytest.approx(np.log(8), rel=1e-2)


def test_worst_edge_in_either_order(tmp_path):
    path = tmp_path / "lpf_mode.dat"
    write_table(path, {"time": TIME, "out": stepped([2e-3, -8e-3], [0.5e-6, 1e-6])})
    figures = lpf_mode_post.measure(str(path))
    assert figures["mode_step_mv"] == pytest.approx(8, rel=1e-3)
    assert figures["mode_settle_us"] == pytest.approx(np.log(8), rel=1e-2)


def test_record_cut_short_fails(tmp_path):
    path = tmp_path / "lpf_mode.dat"
    short = TIME < 50e-6
    write_table(path, {"time": TIME[short], "out": stepped([8e-3, 0], [1e-6, 1e-6])[short]})
    with pytest.raises(MeasurementError):
        lpf_mode_post.measure(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        lpf_mode_post.measure(str(tmp_path / "lpf_mode.dat"))
