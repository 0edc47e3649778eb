import numpy as np
import pytest

import stream_post
from synthetic import UNITS, clocked, write_table
from waveforms import MeasurementError


def stream_bits():
    generator = np.random.default_rng(7)
    return np.array([0] * 70 + [0] * 8 + [1] * 8 + list(generator.integers(0, 2, size=40)))


def test_full_scale_and_error(tmp_path):
    bits = stream_bits()
    offsets = np.zeros(len(bits))
    offsets[100] = 0.004
    path = tmp_path / "stream.dat"
    write_table(path, clocked(bits, 1.6e-3 * UNITS, low=-0.4, offsets=offsets))
    figures = stream_post.measure(str(path))
    assert figures["fs_vpp"] == pytest.approx(0.8032, abs=1e-4)
    assert figures["stream_error_pct"] == pytest.approx(100 * 0.004 / 0.8032, abs=0.01)


def test_double_gain_doubles_full_scale(tmp_path):
    path = tmp_path / "stream.dat"
    write_table(path, clocked(stream_bits(), 3.2e-3 * UNITS, low=-0.8))
    figures = stream_post.measure(str(path))
    assert figures["fs_vpp"] == pytest.approx(1.6064, abs=1e-4)
    assert figures["stream_error_pct"] < 0.05


def test_inverted_output_fails(tmp_path):
    path = tmp_path / "stream.dat"
    write_table(path, clocked(stream_bits(), -1.6e-3 * UNITS, low=0.4))
    with pytest.raises(MeasurementError):
        stream_post.measure(str(path))


def test_slow_output_shows_as_error(tmp_path):
    path = tmp_path / "stream.dat"
    # a 15 ns time constant leaves e^-3.3 of each step at the sample
    write_table(path, clocked(stream_bits(), 1.6e-3 * UNITS, low=-0.4, tau=15e-9))
    assert stream_post.measure(str(path))["stream_error_pct"] > 1.0
