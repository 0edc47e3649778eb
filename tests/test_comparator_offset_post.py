import numpy as np
import pytest

import comparator_offset_post
from synthetic import write_table
from waveforms import MeasurementError

PERIOD = 50e-9


def ramp_run(offset, stop=2500e-9):
    """The bench's ramp from -6 to +6 mV over 48 strobes into a comparator that flips above offset."""
    time = np.arange(0, stop, 0.5e-9)
    clock = np.where(((time - 10e-9) % PERIOD < 25e-9) & (time >= 10e-9), 1.2, 0.0)
    vdiff = np.interp(time, [0, 60e-9, 2460e-9], [-6e-3, -6e-3, 6e-3])
    strobes = np.arange(35e-9, stop, PERIOD)
    out = np.zeros_like(time)
    for strobe in strobes:
        if np.interp(strobe, time, vdiff) > offset:
            out[time >= strobe + 1e-9] = 1.2
            break
    return {"time": time, "clock": clock, "out": out, "vdiff": vdiff}


def measure(tmp_path, table):
    path = tmp_path / "comparator_offset.dat"
    write_table(path, table)
    return comparator_offset_post.measure(str(path))


@pytest.mark.parametrize("offset", [1e-3, -2e-3])
def test_known_offset(tmp_path, offset):
    figures = measure(tmp_path, ramp_run(offset))
    # the ramp moves 0.25 mV a strobe, and the figure is the mean of the two around the flip
    assert figures["offset_mv"] == pytest.approx(1e3 * abs(offset), abs=0.13)
    assert figures["offset_na"] == pytest.approx(figures["offset_mv"] * 1e-3 * 160e-15 / 25e-9 * 1e9, rel=1e-9)


def test_output_that_never_flips_fails(tmp_path):
    with pytest.raises(MeasurementError, match="never"):
        measure(tmp_path, ramp_run(10e-3))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert comparator_offset_post.main() == 1
