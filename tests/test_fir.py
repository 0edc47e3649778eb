import numpy as np
import pytest

from fir import ClockedRecord, impulse_weights, notch_db, tap_error_pct
from synthetic import UNITS, calibrate_bits, clocked
from waveforms import MeasurementError


def test_tap_error_of_nominal_weights_is_zero_whatever_the_gain():
    assert tap_error_pct(UNITS) == pytest.approx(0, abs=1e-9)
    assert tap_error_pct(2 * UNITS) == pytest.approx(0, abs=1e-9)


def test_tap_error_worst_in_both_orders():
    # tap 0 two percent high and tap 3 one percent low, then the reverse order
    weights = UNITS * np.array([1.02, 1, 1, 0.99, 1, 1])
    expected = 100 * abs(1.02 * 502 / weights.sum() - 1)
    assert tap_error_pct(weights) == pytest.approx(expected, rel=1e-9)
    assert tap_error_pct(weights[::-1]) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(2.25, abs=0.01)


def test_notch_of_known_pair_mismatch():
    delta = 0.01
    weights = UNITS * np.array([1 + delta, 1, 1, 1, 1, 1])
    expected = 20 * np.log10((502 + 16 * delta) / (16 * delta))
    assert notch_db(weights) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(69.9, abs=0.1)


def test_notch_of_swapped_tap_order():
    # taps 1 and 2 swapped leave almost no notch
    swapped = UNITS[[0, 2, 1, 3, 4, 5]]
    assert notch_db(swapped) == pytest.approx(20 * np.log10(502 / 154), rel=1e-9)
    assert tap_error_pct(swapped) > 90


def test_notch_needs_six_positive_weights():
    with pytest.raises(MeasurementError):
        notch_db(UNITS[:5])
    with pytest.raises(MeasurementError):
        notch_db(-UNITS)


def test_impulse_weights_from_waveform():
    weights = 1.6e-3 * UNITS * np.array([1.01, 0.99, 1.0, 1.02, 1.0, 0.98])
    table = clocked(calibrate_bits(), weights, low=-0.4)
    baseline, measured = impulse_weights(ClockedRecord(table))
    assert baseline == pytest.approx(-0.4, abs=1e-6)
    assert np.allclose(measured, weights, atol=1e-6)


def test_impulse_cut_short_fails():
    weights = 1.6e-3 * UNITS
    bits = calibrate_bits()
    table = clocked(bits, weights, low=-0.4)
    # end the record three cycles after the impulse
    impulse = max(i for i, b in enumerate(bits) if b)
    keep = table["time"] < (impulse + 3.5) * 50e-9
    with pytest.raises(MeasurementError):
        impulse_weights(ClockedRecord({name: value[keep] for name, value in table.items()}))


def test_clocked_record_refuses_a_second_reset():
    table = clocked(calibrate_bits(), 1.6e-3 * UNITS, low=-0.4)
    table["reset"] = np.where((table["time"] > 1e-6) & (table["time"] < 1.1e-6), 0.0, table["reset"])
    with pytest.raises(MeasurementError):
        ClockedRecord(table)


def test_drifting_baseline_stays_out_of_the_weights():
    weights = 1.6e-3 * UNITS
    bits = calibrate_bits()
    impulse = max(i for i, b in enumerate(bits) if b)
    # 0.1 mV more each cycle from ten cycles before the impulse on
    offsets = np.array([1e-4 * max(0, i - impulse + 10) for i in range(len(bits))])
    table = clocked(bits, weights, low=-0.4, offsets=offsets)
    _, measured = impulse_weights(ClockedRecord(table))
    assert np.allclose(measured, weights, atol=1e-6)


def test_tap_three_percent_low_in_both_orders():
    # tap 2 three percent low: the others read 0.94% high, tap 2 2.087% low
    weights = UNITS * np.array([1, 1, 0.97, 1, 1, 1])
    assert tap_error_pct(weights) == pytest.approx(2.087, abs=0.001)
    assert tap_error_pct(weights[::-1]) == pytest.approx(2.087, abs=0.001)
