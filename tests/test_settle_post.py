import numpy as np
import pytest

import settle_post
from ota_view import is_schematic
from waveforms import MeasurementError

PERIOD = 50e-9


def steps(tau_rise, tau_fall, rise_edge=2, fall_edge=6, count=10):
    """Full-scale steps at two falling edges with first-order settling."""
    time = np.arange(0, count * PERIOD, 0.02e-9)
    clock = np.where((time / PERIOD) % 1.0 < 0.5, 1.2, 0.0)
    rise_at, fall_at = (rise_edge + 0.5) * PERIOD, (fall_edge + 0.5) * PERIOD
    vout = np.full_like(time, -0.4)
    up = (time >= rise_at) & (time < fall_at)
    vout[up] = 0.4 - 0.8 * np.exp(-(time[up] - rise_at) / tau_rise)
    level = 0.4 - 0.8 * np.exp(-(fall_at - rise_at) / tau_rise)
    down = time >= fall_at
    vout[down] = -0.4 + (level + 0.4) * np.exp(-(time[down] - fall_at) / tau_fall)
    return {"time": time, "vout": vout, "clock": clock}


def test_worst_step_in_both_orders():
    for rise, fall in [(3e-9, 4e-9), (4e-9, 3e-9)]:
        results = settle_post.settling_times(steps(rise, fall))
        worst = max(duration for _, duration in results)
        assert worst == pytest.approx(4e-9 * np.log(100), rel=0.01)
        directions = sorted(direction for direction, _ in results)
        assert directions == [-1, 1]


def test_time_counts_from_the_falling_edge():
    results = settle_post.settling_times(steps(2e-9, 2e-9))
    assert all(duration == pytest.approx(2e-9 * np.log(100), rel=0.01) for _, duration in results)


def test_unsettled_step_fails():
    table = steps(3e-9, 3e-9)
    # ringing that never decays inside the step
    table["vout"] = table["vout"] + 0.05 * np.sin(2 * np.pi * table["time"] / 7e-9)
    with pytest.raises(MeasurementError):
        settle_post.settling_times(table)


def test_flat_output_fails():
    table = steps(3e-9, 3e-9)
    table["vout"] = np.zeros_like(table["vout"])
    with pytest.raises(MeasurementError):
        settle_post.settling_times(table)


def test_schematic_view_is_recognised(tmp_path):
    schematic = tmp_path / "ota.sp"
    schematic.write_text("* amp\n.subckt ota a b\nxm1 a b 0 0 sg13_lv_nmos w=1u l=1u ; input\n.ends ota\n")
    same = tmp_path / "cells_same.spice"
    same.write_text("* cells\n.subckt ota a b\nxm1  a b 0 0   sg13_lv_nmos w=1u l=1u\n.ends ota\n")
    extracted = tmp_path / "cells_extracted.spice"
    extracted.write_text("* cells\n.subckt ota a b\nxm1 a b 0 0 sg13_lv_nmos w=1u l=1u\nc1 a 0 1.2f\n.ends ota\n")
    assert is_schematic(str(same), str(schematic))
    assert not is_schematic(str(extracted), str(schematic))
    with pytest.raises(MeasurementError):
        is_schematic(str(tmp_path / "none.spice"), str(schematic))
    with pytest.raises(MeasurementError):
        is_schematic(str(schematic), str(schematic), name="tap")


def test_step_that_misses_its_level_fails():
    table = steps(3e-9, 3e-9)
    # the falling step ends 5% of full scale short of where the rising step began
    fall_at = 6.5 * PERIOD
    late = table["time"] >= fall_at + 20e-9
    table["vout"][late] += 0.04
    with pytest.raises(MeasurementError):
        settle_post.settling_times(table)


def write_run(folder, table, monkeypatch):
    from synthetic import write_table
    write_table(folder / "settle.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle_post.main() == 1
    assert "no waveform file" in capsys.readouterr().out


def test_record_cut_in_a_line_fails(tmp_path, monkeypatch):
    write_run(tmp_path, steps(3e-9, 3e-9), monkeypatch)
    path = tmp_path / "settle.dat"
    text = path.read_text()
    path.write_text(text[:len(text) - 30])
    assert settle_post.main() == 1


@pytest.mark.parametrize("stop", [5.5 * PERIOD, 6.5 * PERIOD + 2e-9])
def test_record_cut_before_the_falling_step_ends_fails(tmp_path, monkeypatch, stop):
    table = steps(3e-9, 3e-9)
    keep = table["time"] < stop
    write_run(tmp_path, {name: value[keep] for name, value in table.items()}, monkeypatch)
    assert settle_post.main() == 1
