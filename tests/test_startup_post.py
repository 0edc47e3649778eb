import numpy as np
import pytest

from startup_post import startup_time
from waveforms import MeasurementError


def ramp(taus, finals, length=10e-6):
    time = np.arange(0, length, 1e-9)
    supply = 1.2 * np.clip(time / 1e-6, 0, 1)
    table = {"time": time, "supply": supply}
    for name, tau in taus.items():
        table[name] = finals[name] * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / tau))
    return table


def test_slowest_line_in_both_orders():
    finals = {"a": 0.4, "b": 0.75}
    for taus, slowest in [({"a": 0.5e-6, "b": 0.25e-6}, "a"), ({"a": 0.25e-6, "b": 0.5e-6}, "b")]:
        worst, name = startup_time(ramp(taus, finals), lines=["a", "b"])
        # 90% of the supply at 0.9 us; 1% reached at 1 us + tau ln 100
        assert worst == pytest.approx(0.1e-6 + 0.5e-6 * np.log(100), rel=0.01)
        assert name == slowest


def test_unsettled_line_reads_as_the_whole_record():
    table = ramp({"a": 5e-6, "b": 0.2e-6}, {"a": 0.4, "b": 0.75})
    worst, name = startup_time(table, lines=["b", "a"])
    assert worst == pytest.approx(table["time"][-1] - 0.9e-6, rel=1e-3)
    assert name == "a"


def test_supply_that_never_rises_fails():
    table = ramp({"a": 0.2e-6}, {"a": 0.4})
    table["supply"] = np.zeros_like(table["supply"])
    with pytest.raises(MeasurementError):
        startup_time(table, lines=["a"])
