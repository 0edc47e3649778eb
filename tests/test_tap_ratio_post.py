import pytest

import tap_ratio_post
from synthetic import write_points
from waveforms import MeasurementError


def measure(tmp_path, taps, branches):
    # the vr line carries the branch's current less the tap's
    row = {f"tap{units}": taps[units] for units in taps}
    row.update({f"vr{units}": branches[units] - taps[units] for units in taps})
    path = tmp_path / "tap_ratio.dat"
    write_points(path, [row])
    return tap_ratio_post.measure(str(path))


def test_one_figure_a_tap(tmp_path):
    errors = measure(tmp_path, {16: 8.2e-6, 79: 39e-6, 156: 80e-6}, {16: 8e-6, 79: 39.5e-6, 156: 78e-6})
    assert errors["ratio_error_pct"] == pytest.approx([2.5, 100 * (1 - 39 / 39.5), 100 * (80 / 78 - 1)], rel=1e-6)


def test_dead_branch_fails(tmp_path):
    with pytest.raises(MeasurementError, match="156-unit"):
        measure(tmp_path, {16: 8e-6, 79: 39.5e-6, 156: 78e-6}, {16: 8e-6, 79: 39.5e-6, 156: 0.0})


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tap_ratio.dat"
    path.write_text("v(vdd) tap16 tap79 tap156 vr16 vr79 vr156\n1.2 8e-6 nan? 1 2 3 4\n")
    with pytest.raises(MeasurementError):
        tap_ratio_post.measure(str(path))
