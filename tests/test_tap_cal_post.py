import numpy as np
import pytest

import tap_cal_post
from synthetic import write_table
from waveforms import MeasurementError

TAPS = ["16d0", "16d1", "79d0", "79d1", "156d0", "156d1"]


def cal_run(leaks, stop=200e-9):
    """Each tap's ical at its nominal current, and leaks (fraction of ical) into sump or sumn.

    Clock feedthrough rides on every current and averages out over whole periods.
    """
    time = np.arange(0, stop, 0.1e-9)
    phase = 2 * np.pi * (time - 25e-9) / 50e-9
    clock = np.where(np.sin(phase) >= 0, 1.2, 0.0)
    feedthrough = 2e-9 * np.sin(phase)
    table = {"time": time, "clock": clock}
    for tap in TAPS:
        ical = int(tap.split("d")[0]) * 0.5e-6
        sump, sumn = leaks.get(tap, (0.0, 0.0))
        table[f"sump{tap}"] = sump * ical + feedthrough
        table[f"sumn{tap}"] = sumn * ical - feedthrough
        table[f"ical{tap}"] = ical + feedthrough
    return table


def measure(tmp_path, table):
    path = tmp_path / "tap_cal.dat"
    write_table(path, table)
    return tap_cal_post.measure(str(path))


def test_no_leak_reads_zero_and_the_currents(tmp_path):
    figures = measure(tmp_path, cal_run({}))
    assert figures["cal_leak_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["cal_current_ua_79"] == pytest.approx(39.5, rel=1e-4)
    assert figures["cal_current_ua_156"] == pytest.approx(78, rel=1e-4)


@pytest.mark.parametrize("small, large", [("16d0", "156d1"), ("156d1", "16d0")])
def test_worst_leak_in_both_orders(tmp_path, small, large):
    # a leak out of sumn counts as much as one into sump
    figures = measure(tmp_path, cal_run({small: (2e-4, 0.0), large: (1e-4, -3e-4)}))
    assert figures["cal_leak_pct"] == pytest.approx(0.04, abs=1e-4)


def test_reversed_ical_fails(tmp_path):
    table = cal_run({})
    table["ical79d1"] = -table["ical79d1"]
    with pytest.raises(MeasurementError, match="79d1"):
        measure(tmp_path, table)


def test_missing_column_fails(tmp_path):
    table = cal_run({})
    del table["sumn156d0"]
    with pytest.raises(MeasurementError, match="no column sumn156d0"):
        measure(tmp_path, table)
