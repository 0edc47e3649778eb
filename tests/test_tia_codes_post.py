import numpy as np
import pytest

import tia_codes_post
from synthetic import write_table
from waveforms import MeasurementError


def codes_table(split=None, share=None, shift=None, stop=6.4e-6):
    """64 codes, 100 ns each, with the given split (V), smaller pair share and CM shift (V) at some codes."""
    time = np.arange(0, stop, 1e-9)
    code = np.minimum((time // 100e-9).astype(int), 63)
    vr = np.full_like(time, 0.4)
    difference = np.full_like(time, 0.5e-3)
    fraction = np.full_like(time, 0.5)
    common = np.full_like(time, 0.39)
    for values, target in [(split, difference), (share, fraction), (shift, common)]:
        for index, value in (values or {}).items():
            target[code == index] = value if target is not common else 0.4 + value
    table = {"time": time, "sump": common + difference / 2, "sumn": common - difference / 2, "vr": vr,
             "pair1": -150e-6 * fraction, "pair2": -150e-6 * (1 - fraction)}
    for bit in range(6):
        table[f"d{bit}"] = 1.2 * ((code >> bit) & 1)
    return table


def measure(tmp_path, table):
    path = tmp_path / "tia_codes.dat"
    write_table(path, table)
    return tia_codes_post.measure(str(path))


@pytest.mark.parametrize("low, high", [(10, 50), (50, 10)])
def test_worst_of_each_figure_in_both_orders(tmp_path, low, high):
    table = codes_table(split={low: -1.5e-3, high: 1.2e-3}, share={low: 0.3, high: 0.8},
                        shift={low: -0.02, high: 0.012})
    figures = measure(tmp_path, table)
    assert figures["sum_diff_mv"] == pytest.approx(1.5, abs=1e-6)
    # a 20/80 split reads as 20%, below the 30/70 one
    assert figures["pair_min_pct"] == pytest.approx(20, abs=1e-6)
    assert figures["sum_shift_mv"] == pytest.approx(20, abs=1e-6)


def test_codes_out_of_order_fail(tmp_path):
    table = codes_table()
    table["d0"], table["d1"] = table["d1"], table["d0"]
    with pytest.raises(MeasurementError, match="code 2 where code 1"):
        measure(tmp_path, table)


def test_record_cut_short_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ends at code 39"):
        measure(tmp_path, codes_table(stop=4.0e-6))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tia_codes_post.main() == 1
