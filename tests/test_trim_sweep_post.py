import numpy as np
import pytest

import trim_sweep_post
from synthetic import write_points
from waveforms import MeasurementError


def sweep(step=0.005, centre_error=0.0, odd=None):
    """Tap currents over codes 0 to 31 with even steps of step times the centre current."""
    currents = {}
    for units in [16, 79, 156]:
        centre = units * 0.5e-6 * (1 + (centre_error if units == 16 else 0))
        steps = np.full(31, step * centre)
        for (tap, code), value in (odd or {}).items():
            if tap == units:
                steps[code] = value * centre
        currents[units] = centre + np.concatenate([[0], np.cumsum(steps)]) - np.sum(steps[:16])
    return [{"trim_code": code, "tap16": currents[16][code], "tap79": currents[79][code],
             "tap156": currents[156][code]} for code in range(32)]


def measure(tmp_path, rows):
    path = tmp_path / "trim_sweep.dat"
    write_points(path, rows)
    return trim_sweep_post.measure(str(path))


def test_even_steps(tmp_path):
    figures = measure(tmp_path, sweep(centre_error=0.01))
    assert figures["step_min_pct"] == pytest.approx(0.5, abs=1e-6)
    assert figures["step_max_pct"] == pytest.approx(0.5, abs=1e-6)
    assert figures["code16_error_pct"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("low, high", [((79, 10), (156, 20)), ((156, 20), (79, 10))])
def test_odd_steps_in_both_orders(tmp_path, low, high):
    figures = measure(tmp_path, sweep(odd={low: 0.003, high: 0.007}))
    assert figures["step_min_pct"] == pytest.approx(0.3, abs=1e-6)
    assert figures["step_max_pct"] == pytest.approx(0.7, abs=1e-6)


def test_codes_out_of_order_fail(tmp_path):
    rows = sweep()
    rows[3], rows[4] = rows[4], rows[3]
    with pytest.raises(MeasurementError, match="in order"):
        measure(tmp_path, rows)


def test_short_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="31 rows"):
        measure(tmp_path, sweep()[:31])
