import numpy as np
import pytest

import cm_step_post
from synthetic import write_table
from waveforms import MeasurementError

TIME = np.arange(0, 2.2e-6, 0.2e-9)


def pulse(start, stop, size):
    return size * ((TIME >= start) & (TIME < stop))


def second_order(start, size, overshoot, time=TIME):
    """Step of a second-order loop with the given overshoot in %, from start."""
    damping = -np.log(overshoot / 100) / np.sqrt(np.pi ** 2 + np.log(overshoot / 100) ** 2)
    natural = 2 * np.pi * 20e6
    damped = natural * np.sqrt(1 - damping ** 2)
    t = np.clip(time - start, 0, None)
    shape = 1 - np.exp(-damping * natural * t) * (np.cos(damped * t) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * t))
    return size * shape * (time >= start)


def record(path, vcm_overshoots=(16, 16), current_overshoots=(5, 5), current_sign=1.0):
    outcm = 0.5 + second_order(200e-9, 20e-3, vcm_overshoots[0]) - second_order(700e-9, 20e-3, vcm_overshoots[1])
    sumcm = 0.38 + second_order(1200e-9, 16e-3, current_overshoots[0]) - second_order(1700e-9, 16e-3, current_overshoots[1])
    write_table(path, {"time": TIME, "outcm": outcm, "sumcm": sumcm,
                       "vstep": pulse(200e-9, 700e-9, 20e-3),
                       "istep": current_sign * pulse(1200e-9, 1700e-9, 10e-6)})
    return path


def test_known_overshoot(tmp_path):
    figures = cm_step_post.measure(str(record(tmp_path / "cm_step.dat", (20, 20), (10, 10)).parent))
    assert figures["cm_overshoot_pct"] == pytest.approx(20, abs=0.5)


def test_worst_step_in_both_orders(tmp_path):
    for vcm, current in [((30, 10), (5, 5)), ((10, 10), (5, 30)), ((10, 30), (5, 5))]:
        figures = cm_step_post.measure(str(record(tmp_path / "cm_step.dat", vcm, current).parent))
        assert figures["cm_overshoot_pct"] == pytest.approx(30, abs=0.5)


def test_current_read_with_either_sign(tmp_path):
    figures = cm_step_post.measure(str(record(tmp_path / "cm_step.dat", (10, 10), (25, 25), -1.0).parent))
    assert figures["cm_overshoot_pct"] == pytest.approx(25, abs=0.5)


def test_response_that_does_not_move_fails(tmp_path):
    path = record(tmp_path / "cm_step.dat")
    write_table(path, {"time": TIME, "outcm": 0.5 + 0 * TIME, "sumcm": 0.38 + 0 * TIME,
                       "vstep": pulse(200e-9, 700e-9, 20e-3), "istep": pulse(1200e-9, 1700e-9, 10e-6)})
    with pytest.raises(MeasurementError):
        cm_step_post.measure(str(path.parent))


def test_missing_stimulus_fails(tmp_path):
    path = record(tmp_path / "cm_step.dat")
    write_table(path, {"time": TIME, "outcm": 0.5 + 0 * TIME, "sumcm": 0.38 + 0 * TIME,
                       "vstep": 0 * TIME, "istep": pulse(1200e-9, 1700e-9, 10e-6)})
    with pytest.raises(MeasurementError, match="smaller"):
        cm_step_post.measure(str(path.parent))


def test_record_cut_before_the_last_step_fails(tmp_path):
    path = record(tmp_path / "cm_step.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(1600e-9 / 0.2e-9)]) + "\n")
    with pytest.raises(MeasurementError):
        cm_step_post.measure(str(path.parent))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        cm_step_post.measure(str(tmp_path))
    path = record(tmp_path / "cm_step.dat")
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        cm_step_post.measure(str(path.parent))
