import os
import shutil

import numpy as np
import pytest

import model_blocks
from fir import UNITS
from waveforms import MeasurementError

TT_PARAMETERS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model", "tt_parameters.txt")


def levels(weights, low=-0.4):
    """Settled levels of model_blocks.BITS for an exact FIR with these weights."""
    bits = model_blocks.BITS
    out = []
    for index in range(len(bits) - 1):
        window = [bits[index - k] if index - k >= 0 else 0 for k in range(6)]
        out.append(low + np.dot(weights, window))
    return np.array(out)


def test_model_figures_known():
    figures = model_blocks.model_figures(levels(1.6e-3 * UNITS))
    assert figures["model_fs_v"] == pytest.approx(0.8032)
    assert figures["model_weight0_pct"] == pytest.approx(100 * 16 / 502)
    assert figures["model_weight2_pct"] == pytest.approx(100 * 156 / 502)
    assert figures["model_tap_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["model_notch_db"] == pytest.approx(120.0)
    assert figures["model_weight_sum_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_model_figures_see_a_weak_tap_in_either_place():
    for tap in (1, 4):
        weights = 1.6e-3 * UNITS
        weights[tap] *= 0.97
        figures = model_blocks.model_figures(levels(weights))
        # 3% low on a 79-unit tap, against a gain that the other taps set
        relative = weights / weights.sum() * 502 / UNITS - 1
        assert figures["model_tap_error_pct"] == pytest.approx(100 * np.max(np.abs(relative)))
        assert figures["model_tap_error_pct"] > 2.5


def test_model_figures_double_scale():
    assert model_blocks.model_figures(levels(3.2e-3 * UNITS))["model_fs_v"] == pytest.approx(1.6064)


def test_model_figures_inverted_output_fails():
    with pytest.raises(MeasurementError):
        model_blocks.model_figures(levels(-1.6e-3 * UNITS))


def test_model_figures_short_record_fails():
    with pytest.raises(MeasurementError):
        model_blocks.model_figures(levels(1.6e-3 * UNITS)[:-3])


def test_model_at_code_16_with_the_tt_parameters(tmp_path):
    shutil.copy(TT_PARAMETERS, tmp_path / "parameters.txt")
    figures = model_blocks.model_figures(model_blocks.replay(str(tmp_path), "parameters.txt"))
    # 2 x 1600 Ohm x 502 units of about 0.5 uA at code 16
    currents = {}
    transimpedance = None
    for line in open(TT_PARAMETERS):
        fields = line.split()
        if fields[:1] == ["tap_current"] and fields[2] == "16":
            currents[int(fields[1])] = float(fields[3])
        if fields[:1] == ["transimpedance"]:
            transimpedance = float(fields[1])
    expected = 2 * transimpedance * sum(currents.values())
    assert figures["model_fs_v"] == pytest.approx(expected, rel=1e-3)
    assert 0.8 < figures["model_fs_v"] < 0.9
    assert figures["model_weight_sum_error_pct"] < 0.01


def test_model_without_parameters_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_blocks.replay(str(tmp_path), "missing.txt")
