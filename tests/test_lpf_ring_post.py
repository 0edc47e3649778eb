import numpy as np
import pytest

import lpf_ring_post
from synthetic import write_table
from waveforms import MeasurementError

TIME = np.linspace(0, 1.3e-6, 26001)
KICK = lpf_ring_post.KICK


def ringing(amplitude, tau, frequency=40e6, rest=0.0):
    """A tone started by the kick that decays (tau > 0) or grows (tau < 0), on top of a tone at rest."""
    after = np.clip(TIME - KICK, 0, None)
    value = np.where(TIME >= KICK, amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * frequency * after), 0.0)
    return value + rest * np.sin(2 * np.pi * 27e6 * TIME)


def measured(tmp_path, value):
    path = tmp_path / "lpf_ring.dat"
    write_table(path, {"time": TIME, "out": value})
    return lpf_ring_post.measure(str(path))


def test_decaying_ring(tmp_path):
    # 1 us after the kick a tone with tau = 0.5 us keeps exp(-2) of its early swing
    figures = measured(tmp_path, ringing(2e-3, 0.5e-6))
    assert figures["kick_mv"] == pytest.approx(4, rel=0.05)
    assert figures["ring_ratio"] == pytest.approx(np.exp(-2), rel=0.1)
    assert figures["rest_uv"] == pytest.approx(0, abs=1e-3)


def test_quickly_damped_kick_passes(tmp_path):
    figures = measured(tmp_path, ringing(2e-3, 20e-9))
    assert figures["ring_ratio"] < 1e-6


def test_growing_ring_fails_the_row(tmp_path):
    figures = measured(tmp_path, ringing(1e-6, -0.3e-6))
    assert figures["ring_ratio"] > 10


def test_oscillation_before_the_kick_counts(tmp_path):
    # a stage that already oscillates at rest: the rest window sets the figure
    # even where the late window has been cut out of the tone
    value = ringing(2e-3, 20e-9, rest=1e-3)
    late = TIME > KICK + 0.5e-6
    value[late] = 0
    figures = measured(tmp_path, value)
    assert figures["rest_uv"] == pytest.approx(2000, rel=0.01)
    assert figures["ring_ratio"] > 0.4


def test_rest_and_late_in_either_order(tmp_path):
    quiet = measured(tmp_path, ringing(2e-3, 0.5e-6, rest=0))["ring_ratio"]
    noisy = measured(tmp_path, ringing(2e-3, 20e-9, rest=0.1e-3))["ring_ratio"]
    assert quiet == pytest.approx(np.exp(-2), rel=0.1)
    assert noisy > 0.01


def test_record_cut_before_the_late_window_fails(tmp_path):
    path = tmp_path / "lpf_ring.dat"
    short = TIME < 1.0e-6
    write_table(path, {"time": TIME[short], "out": ringing(2e-3, 0.5e-6)[short]})
    with pytest.raises(MeasurementError):
        lpf_ring_post.measure(str(path))


def test_still_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not move"):
        measured(tmp_path, np.zeros_like(TIME))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        lpf_ring_post.measure(str(tmp_path / "lpf_ring.dat"))
