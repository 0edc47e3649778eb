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


def record(path, vcm_overshoots=(16, 16), current_overshoots=(5, 5), current_sign=1.0, out_p=0.0, out_n=0.0):
    """A cm_step record; out_p and out_n are added to the outputs' common mode on each side."""
    outcm = 0.5 + second_order(200e-9, 20e-3, vcm_overshoots[0]) - second_order(700e-9, 20e-3, vcm_overshoots[1])
    sumcm = 0.38 + second_order(1200e-9, 16e-3, current_overshoots[0]) - second_order(1700e-9, 16e-3, current_overshoots[1])
    write_table(path, {"time": TIME, "outcm": outcm, "sumcm": sumcm,
                       "vstep": pulse(200e-9, 700e-9, 20e-3),
                       "istep": current_sign * pulse(1200e-9, 1700e-9, 10e-6),
                       "out_p": outcm + out_p, "out_n": outcm + out_n})
    return path


def kick(start, size, decay=20e-9):
    return size * np.exp(-np.clip(TIME - start, 0, None) / decay) * (TIME >= start)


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
                       "vstep": pulse(200e-9, 700e-9, 20e-3), "istep": pulse(1200e-9, 1700e-9, 10e-6),
                       "out_p": 0.5 + 0 * TIME, "out_n": 0.5 + 0 * TIME})
    with pytest.raises(MeasurementError):
        cm_step_post.measure(str(path.parent))


def test_missing_stimulus_fails(tmp_path):
    path = record(tmp_path / "cm_step.dat")
    write_table(path, {"time": TIME, "outcm": 0.5 + 0 * TIME, "sumcm": 0.38 + 0 * TIME,
                       "vstep": 0 * TIME, "istep": pulse(1200e-9, 1700e-9, 10e-6),
                       "out_p": 0.5 + 0 * TIME, "out_n": 0.5 + 0 * TIME})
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


def test_kick_on_the_outputs_only(tmp_path):
    # 5 mV on the outputs against the summing nodes' 16 mV step is 31.25%,
    # while the common mode and the summing nodes are clean; each side and
    # each edge in turn, and both sides with unequal kicks in both orders
    for out_p, out_n in [(kick(1200e-9, 5e-3), 0.0), (0.0, kick(1700e-9, -5e-3)),
                         (kick(1200e-9, 5e-3), kick(1200e-9, 3e-3)), (kick(1200e-9, 3e-3), kick(1200e-9, 5e-3))]:
        path = record(tmp_path / "cm_step.dat", (10, 10), (5, 5), out_p=out_p, out_n=out_n)
        figures = cm_step_post.measure(str(path.parent))
        assert figures["out_kick_pct"] == pytest.approx(31.25, abs=0.3)
        assert figures["cm_overshoot_pct"] == pytest.approx(31.25, abs=0.3)
        assert figures["outcm_overshoot_pct"] == pytest.approx(10, abs=0.5)


def test_creep_on_the_outputs_only(tmp_path):
    # 4 mV of slow creep over the current step's 500 ns, 25% of the 16 mV step
    creep = 4e-3 * np.clip((TIME - 1200e-9) / 450e-9, 0, 1) * (TIME < 1700e-9)
    path = record(tmp_path / "cm_step.dat", (10, 10), (5, 5), out_p=creep, out_n=creep)
    figures = cm_step_post.measure(str(path.parent))
    assert figures["out_creep_pct"] == pytest.approx(25, abs=0.3)
    assert figures["cm_overshoot_pct"] == pytest.approx(25, abs=0.3)


def test_outputs_that_ring_on_the_vcm_step(tmp_path):
    # out_p rings 30% on the vcm step while the common mode reads 10%
    ring = second_order(200e-9, 20e-3, 30) - second_order(200e-9, 20e-3, 10)
    path = record(tmp_path / "cm_step.dat", (10, 10), (5, 5), out_p=ring, out_n=-ring)
    figures = cm_step_post.measure(str(path.parent))
    assert figures["out_overshoot_pct"] == pytest.approx(30, abs=0.5)
    assert figures["cm_overshoot_pct"] == pytest.approx(30, abs=0.5)


def test_record_without_the_outputs_fails(tmp_path):
    path = record(tmp_path / "cm_step.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasurementError, match="out_n"):
        cm_step_post.measure(str(path.parent))
