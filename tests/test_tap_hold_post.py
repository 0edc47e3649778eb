import numpy as np
import pytest

import tap_hold_post
from synthetic import write_table
from waveforms import MeasurementError

EDGE = 0.15e-9


def level(time, at, rising):
    """A logic line that switches at time at with a 150 ps ramp."""
    ramp = np.clip((time - at) / EDGE, 0, 1)
    return 1.2 * (ramp if rising else 1 - ramp)


def run_table(delay, requirement, late_line="d0", skew=30e-12):
    """One run: lines flip delay after the clock's rising edges at 5 and 15 ns; latches hold if delay >= requirement."""
    time = np.arange(0, 20e-9, 5e-12)
    clock_pin = np.clip(level(time, 5e-9, True) - level(time, 10e-9, True) + level(time, 15e-9, True), 0, 1.2)
    table = {"time": time, "clock_pin": clock_pin, "clock_tap": np.interp(time - 0.1e-9, time, clock_pin)}
    held = delay >= requirement
    for kind in ("d", "cal"):
        for tap in range(6):
            name = f"{kind}{tap}"
            extra = skew if name == late_line else 0
            table[name] = (level(time, 5e-9 + delay + extra, True) - 1.2
                           + level(time, 15e-9 + delay + extra, False))
    for kind in ("dq", "cq"):
        for tap in range(6):
            # transparent while the clock is low: the new bit after 10 ns, or at once when it comes too early
            first = 10e-9 if held else 5e-9 + delay
            second = 20e-9 if held else 15e-9 + delay
            table[f"{kind}{tap}"] = level(time, first, True) - 1.2 + level(time, second, False)
    return table


def bisection(requirement, **options):
    """The deck's search: from -1 ns and +1 ns to a bracket of 10 ps."""
    early, late, runs = -1e-9, 1e-9, []
    delays = [early, late]
    while late - early > 10e-12:
        delay = delays.pop(0) if delays else (early + late) / 2
        runs.append(run_table(delay, requirement, **options))
        if delay >= requirement:
            late = delay
        else:
            early = delay
    return runs


def write_runs(folder, runs):
    for number, table in enumerate(runs):
        write_table(folder / f"tap_hold_{number}.dat", table)


@pytest.mark.parametrize("late_line", ["d0", "cal5"])
def test_known_requirement_in_both_orders(tmp_path, late_line):
    # one line 30 ps behind the others sets the requirement, whichever it is
    write_runs(tmp_path, bisection(0.123e-9, late_line=late_line))
    figures = tap_hold_post.measure(str(tmp_path))
    assert 0.123 + 0.03 <= figures["hold_ns"] <= 0.123 + 0.03 + 0.011
    assert figures["hold_tap_ns"] == pytest.approx(figures["hold_ns"] - 0.1, abs=1e-3)


def test_runs_that_never_hold_fail(tmp_path):
    write_runs(tmp_path, [run_table(delay, 2e-9) for delay in (-1e-9, 0, 1e-9)])
    with pytest.raises(MeasurementError, match="every run failed"):
        tap_hold_post.measure(str(tmp_path))


def test_wide_bracket_fails(tmp_path):
    write_runs(tmp_path, bisection(0.123e-9)[:6])
    with pytest.raises(MeasurementError, match="bracket"):
        tap_hold_post.measure(str(tmp_path))


def test_latch_taking_a_late_bit_fails(tmp_path):
    runs = bisection(0.123e-9)
    # a run at 0.5 ns that took the new bit
    runs.append(run_table(0.5e-9, 0.6e-9))
    write_runs(tmp_path, runs)
    with pytest.raises(MeasurementError, match="longer delay"):
        tap_hold_post.measure(str(tmp_path))


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, bisection(0.123e-9))
    (tmp_path / "tap_hold_3.dat").unlink()
    with pytest.raises(MeasurementError, match="gap"):
        tap_hold_post.measure(str(tmp_path))


def test_garbled_run_fails(tmp_path):
    write_runs(tmp_path, bisection(0.123e-9))
    path = tmp_path / "tap_hold_2.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasurementError):
        tap_hold_post.measure(str(tmp_path))


def test_no_runs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tap_hold_post.main() == 1
