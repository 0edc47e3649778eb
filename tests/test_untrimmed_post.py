import numpy as np
import pytest

import untrimmed_post
from synthetic import UNITS, write_points
from waveforms import MeasurementError


def measure(tmp_path, factors, branch_factors=(1, 1, 1)):
    """Taps 0 to 2 in calibration in the first row, taps 3 to 5 in the second."""
    taps = 0.5e-6 * UNITS * np.asarray(factors)
    branches = {units: 0.5e-6 * units * factor for units, factor in zip([16, 79, 156], branch_factors)}
    rows = []
    for half, indices in [(0, [0, 1, 2]), (1, [5, 4, 3])]:
        row = {"second": half}
        # out of calibration a tap's ical line carries nothing
        row.update({f"tap{index}": 0.0 for index in range(6)})
        row.update({f"tap{index}": taps[index] for index in indices})
        row.update({f"vr{units}": branches[units] - taps[index] for units, index in zip([16, 79, 156], indices)})
        rows.append(row)
    path = tmp_path / "untrimmed.dat"
    write_points(path, rows)
    return untrimmed_post.measure(str(path))


def test_equal_taps(tmp_path):
    figures = measure(tmp_path, np.ones(6))
    assert figures["tap_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["ratio_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tap_against_its_branch_in_both_orders(tmp_path, order):
    # one tap 3% low and one 2% high; each pair meets the branch of its weight
    factors = np.array([1.0, 0.97, 1.0, 1.0, 1.02, 1.0])[::order]
    figures = measure(tmp_path, factors)
    assert figures["ratio_error_pct"] == pytest.approx(3.0, abs=1e-9)
    weights = UNITS * factors
    assert figures["tap_error_pct"] == pytest.approx(100 * np.max(np.abs(weights / weights.sum() * 502 / UNITS - 1)))


def test_each_pair_meets_its_own_branch(tmp_path):
    # taps 0 and 5 and the 16-unit branch 2% high, taps 1 and 4 and the 79-unit branch 1% low
    figures = measure(tmp_path, [1.02, 0.99, 1, 1, 0.99, 1.02], branch_factors=(1.02, 0.99, 1))
    assert figures["ratio_error_pct"] == pytest.approx(0, abs=1e-9)


def test_dead_tap_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure(tmp_path, [1, 1, 0, 1, 1, 1])


def test_halves_out_of_order_fail(tmp_path):
    measure(tmp_path, np.ones(6))
    path = tmp_path / "untrimmed.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[2:] + lines[:2]) + "\n")
    with pytest.raises(MeasurementError, match="halves"):
        untrimmed_post.measure(str(path))
