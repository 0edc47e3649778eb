import numpy as np
import pytest

import model_compare
from fir import ClockedRecord
from model_cases import UNIT_CURRENT, tap_sweep_records, tia_table
from synthetic import PERIOD, UNITS, clocked
from waveforms import MeasurementError


# tap currents
def sweep(tmp_path, text):
    path = tmp_path / "taps.dat"
    path.write_text(text)
    return model_compare.tap_sweep(str(path))


def test_tap_sweep_known(tmp_path):
    currents = sweep(tmp_path, tap_sweep_records())
    assert currents.shape == (6, 32)
    assert currents[2, 16] == pytest.approx(78e-6, rel=1e-6)
    assert currents[0, 0] == pytest.approx(16 * UNIT_CURRENT * 0.92, rel=1e-6)
    assert currents[5, 31] == pytest.approx(16 * UNIT_CURRENT * 1.075, rel=1e-6)


def test_tap_sweep_takes_the_code_from_the_trim_lines(tmp_path):
    order = list(range(31, -1, -1))
    currents = sweep(tmp_path, tap_sweep_records(order=order))
    assert currents[1, 3] == pytest.approx(79 * UNIT_CURRENT * 0.935, rel=1e-6)
    assert currents[1, 28] == pytest.approx(79 * UNIT_CURRENT * 1.06, rel=1e-6)


def test_tap_sweep_missing_record_fails(tmp_path):
    lines = tap_sweep_records().splitlines()
    with pytest.raises(MeasurementError, match="31 records"):
        sweep(tmp_path, "\n".join(lines[:-2]) + "\n")


def test_tap_sweep_code_twice_fails(tmp_path):
    order = list(range(31)) + [7]
    with pytest.raises(MeasurementError, match="code 7 twice"):
        sweep(tmp_path, tap_sweep_records(order=order))


def test_tap_sweep_garbled_fails(tmp_path):
    text = tap_sweep_records()
    lines = text.splitlines()
    lines[9] = lines[9].replace("e-", "x-", 1)
    with pytest.raises(MeasurementError):
        sweep(tmp_path, "\n".join(lines) + "\n")


def test_tap_sweep_missing_meter_fails(tmp_path):
    text = tap_sweep_records().replace("i(vm3)", "i(vm9)")
    with pytest.raises(MeasurementError, match="lacks i\\(vm3\\)"):
        sweep(tmp_path, text)


def test_tap_sweep_falling_with_code_fails(tmp_path):
    lines = tap_sweep_records().splitlines()
    # records of codes 7 and 8 with their trim lines kept and the currents swapped
    seven, eight = lines[15].split(), lines[17].split()
    seven[6:], eight[6:] = eight[6:], seven[6:]
    lines[15], lines[17] = " ".join(seven), " ".join(eight)
    with pytest.raises(MeasurementError, match="rise"):
        sweep(tmp_path, "\n".join(lines) + "\n")


def test_tap_sweep_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_compare.tap_sweep(str(tmp_path / "taps.dat"))


def test_parse_value():
    assert model_compare.parse_value("x\ncint = 1.88E-13\n", "cint") == pytest.approx(1.88e-13)
    assert model_compare.parse_value("comparator_offset -2.5e-4\n", "comparator_offset") == pytest.approx(-2.5e-4)
    with pytest.raises(MeasurementError):
        model_compare.parse_value("cint = \n", "cint")
    with pytest.raises(MeasurementError):
        model_compare.parse_value("cint = 1e-13\ncint = 2e-13\n", "cint")


# tia parameters
def code16():
    return UNITS * UNIT_CURRENT


def test_tia_parameters_known():
    parameters = model_compare.tia_parameters(tia_table(), code16())
    assert parameters["transimpedance"] == pytest.approx(1600.0, rel=1e-3)
    assert parameters["output_offset"] == pytest.approx(-2e-3, abs=1e-5)
    assert parameters["output_common_mode"] == pytest.approx(0.5)
    assert parameters["step_amplitude"] == pytest.approx([0.0512, 0.2496, 0.8032], rel=1e-3)
    small, medium, full = parameters["step_response"]
    assert len(small) == 401
    assert small[0] == pytest.approx(0.0, abs=1e-9)
    # the clock edge of the synthetic table is found within half a sample
    assert small[20] == pytest.approx(1 - np.exp(-1), abs=6e-3)
    assert medium[20] == pytest.approx(0.5, abs=0.01)
    assert full[50] == pytest.approx(0.5, abs=0.01)
    assert full[-1] == pytest.approx(1.0)


def test_tia_parameters_double_current_halves_transimpedance():
    parameters = model_compare.tia_parameters(tia_table(), 2 * code16())
    assert parameters["transimpedance"] == pytest.approx(800.0, rel=1e-3)


def test_tia_parameters_slower_step_shows():
    parameters = model_compare.tia_parameters(tia_table(tau=4e-9, full_ns=20e-9), code16())
    assert parameters["step_response"][0][20] == pytest.approx(1 - np.exp(-0.5), abs=6e-3)
    assert parameters["step_response"][2][50] == pytest.approx(0.25, abs=0.01)


def test_tia_parameters_missing_medium_step_fails():
    table = tia_table()
    between = (table["time"] > 300e-9) & (table["time"] < 500e-9)
    table["vout"] = np.where(between, table["vout"][0], table["vout"])
    with pytest.raises(MeasurementError):
        model_compare.tia_parameters(table, code16())


def test_tia_parameters_inverted_output_fails():
    table = tia_table()
    table["vout"] = -table["vout"]
    with pytest.raises(MeasurementError):
        model_compare.tia_parameters(table, code16())


def test_tia_parameters_without_small_step_fails():
    table = tia_table()
    table["vout"] = np.where(table["time"] > 500e-9, table["vout"][0], table["vout"])
    with pytest.raises(MeasurementError):
        model_compare.tia_parameters(table, code16())


def test_tia_parameters_short_record_fails():
    table = {name: values[:10000] for name, values in tia_table().items()}
    with pytest.raises(MeasurementError):
        model_compare.tia_parameters(table, code16())


# comparison
def stream_record(offsets=None):
    generator = np.random.default_rng(5)
    bits = [0] * 8 + [0] * 8 + [1] * 8 + list(generator.integers(0, 2, size=30))
    table = clocked(bits, 1.6e-3 * UNITS, low=-0.4, offsets=offsets)
    return table, ClockedRecord(table)


def test_full_scale_known():
    _, record = stream_record()
    assert model_compare.full_scale(record, range(8, 40)) == pytest.approx(0.8032, abs=1e-4)


def test_full_scale_missing_ones_fails():
    _, record = stream_record()
    with pytest.raises(MeasurementError, match="at 1"):
        model_compare.full_scale(record, range(8, 20))


def test_settled_error_known_and_in_both_orders():
    table, record = stream_record()
    times = record.edges[1:] - 1e-9
    transistor = (table["time"], table["vout"])
    for first, second in ((0.004, 0.002), (0.002, 0.004)):
        offsets = np.zeros(len(record.bits))
        offsets[20], offsets[30] = first, second
        shifted, _ = stream_record(offsets)
        error, index = model_compare.settled_error_pct(transistor, (shifted["time"], shifted["vout"]), times, 0.8032)
        assert error == pytest.approx(100 * 0.004 / 0.8032, rel=1e-3)
        assert index == (20 if first > second else 30)


def test_settled_error_of_a_period_late_model():
    table, record = stream_record()
    times = record.edges[1:] - 1e-9
    late = (table["time"] + PERIOD, table["vout"])
    error, _ = model_compare.settled_error_pct((table["time"], table["vout"]), late, times[2:], 0.8032)
    assert error > 10


def test_settled_error_of_an_inverted_model():
    table, record = stream_record()
    times = record.edges[1:] - 1e-9
    error, _ = model_compare.settled_error_pct((table["time"], table["vout"]), (table["time"], -table["vout"]),
                                               times, 0.8032)
    # the worst sample is the all-ones level, 0.4032 V
    assert error == pytest.approx(100 * 2 * 0.4032 / 0.8032, rel=1e-3)


def test_settled_error_outside_the_model_fails():
    table, record = stream_record()
    model = (table["time"][:1000], table["vout"][:1000])
    with pytest.raises(MeasurementError):
        model_compare.settled_error_pct((table["time"], table["vout"]), model, record.edges[1:] - 1e-9, 0.8032)


def test_waveform_error_peak_and_time():
    time = np.arange(0, 100e-9, 0.1e-9)
    transistor = np.zeros_like(time)
    model = np.zeros_like(time)
    model[300] = 0.008
    model[600] = -0.016
    error, when = model_compare.waveform_error_pct((time, transistor), (time, model), 10e-9, 90e-9, 0.8)
    assert error == pytest.approx(2.0)
    assert when == pytest.approx(60e-9)
    error, when = model_compare.waveform_error_pct((time, transistor), (time, model), 10e-9, 50e-9, 0.8)
    assert error == pytest.approx(1.0)
    assert when == pytest.approx(30e-9)
    model[300], model[600] = -0.016, 0.008
    error, when = model_compare.waveform_error_pct((time, transistor), (time, model), 10e-9, 90e-9, 0.8)
    assert error == pytest.approx(2.0)
    assert when == pytest.approx(30e-9)
    with pytest.raises(MeasurementError):
        model_compare.waveform_error_pct((time, transistor), (time, model), 10e-9, 90e-9, -0.8)


def test_parameter_lines():
    text = model_compare.parameter_lines({"cint": 1.8e-13, "branch_current": [1e-6, 2e-6],
                                          "tap_current": np.ones((2, 2)), "step_response": [[0.0, 0.5, 1.0]]})
    lines = text.splitlines()
    assert lines[0] == "cint 1.800000000e-13"
    assert "branch_current 1 2.000000000e-06" in lines
    assert "tap_current 1 0 1.000000000e+00" in lines
    assert "step_response 0 1 5.000000000e-01" in lines
    assert "step_points 3" in lines


# calibration path
def cal_table(cint=175e-15, branches=(8e-6, 39.5e-6, 78e-6), ripple=2e-6):
    time = np.arange(0, 800e-9 + 1e-12, 0.1e-9)
    rise = np.clip(time - 125.3e-9, 0, 50e-9) * 2e-6 / cint
    branch = np.zeros_like(time)
    # each branch is steered in 50 ns after the last one's window
    for start, current in zip((250e-9, 450e-9, 650e-9), branches):
        branch[(time >= start) & (time < start + 200e-9)] = current
    # comparator kicks average to nothing over whole periods
    branch += ripple * np.sin(2 * np.pi * time / 50e-9)
    return {"time": time, "rise": rise, "branch": branch}


def test_calpath_parameters_known():
    parameters = model_compare.calpath_parameters(cal_table())
    assert parameters["cint"] == pytest.approx(175e-15, rel=1e-6)
    assert parameters["branch_current"] == pytest.approx([8e-6, 39.5e-6, 78e-6], rel=1e-4)


def test_calpath_parameters_double_capacitance():
    assert model_compare.calpath_parameters(cal_table(cint=350e-15))["cint"] == pytest.approx(350e-15, rel=1e-6)


def test_calpath_branches_out_of_order_fail():
    with pytest.raises(MeasurementError, match="grow"):
        model_compare.calpath_parameters(cal_table(branches=(39.5e-6, 8e-6, 78e-6)))


def test_calpath_reversed_current_fails():
    with pytest.raises(MeasurementError, match="positive"):
        model_compare.calpath_parameters(cal_table(branches=(-8e-6, 39.5e-6, 78e-6)))


def test_calpath_falling_ical_fails():
    table = cal_table()
    table["rise"] = -table["rise"]
    with pytest.raises(MeasurementError, match="rise"):
        model_compare.calpath_parameters(table)


def test_calpath_cut_record_fails():
    table = {name: column[:7000] for name, column in cal_table().items()}
    with pytest.raises(MeasurementError):
        model_compare.calpath_parameters(table)


# weights fitted at the settled instants
def fit(record, table):
    indices = np.arange(8, len(record.output))
    output = np.interp(record.edges[indices + 1] - 1e-9, table["time"], table["vout"])
    return model_compare.fitted_weights(record, indices, output)


def test_fitted_weights_known():
    table, record = stream_record()
    offset, weights = fit(record, table)
    assert offset == pytest.approx(-0.4, abs=1e-5)
    assert weights == pytest.approx(1.6e-3 * UNITS, rel=1e-4)


def test_fitted_weights_see_an_open_tap():
    table, record = stream_record()
    _, weights = fit(record, table)
    generator = np.random.default_rng(5)
    bits = [0] * 16 + [1] * 8 + list(generator.integers(0, 2, size=30))
    from synthetic import clocked as clocked_again
    open_tap = 1.6e-3 * UNITS * np.array([0, 1, 1, 1, 1, 1])
    opened = clocked_again(bits, open_tap, low=-0.4)
    _, open_weights = fit(ClockedRecord(opened), opened)
    error, tap = model_compare.weight_difference_pct(weights, open_weights, 0.8032)
    assert error == pytest.approx(100 * 16 * 1.6e-3 / 0.8032, rel=1e-3)
    assert tap == 0


def test_weight_difference_in_both_orders():
    base = 1.6e-3 * UNITS
    for first, second in ((2e-3, 1e-3), (1e-3, 2e-3)):
        model = base.copy()
        model[1] += first
        model[4] -= second
        error, tap = model_compare.weight_difference_pct(base, model, 0.8)
        assert error == pytest.approx(100 * 2e-3 / 0.8)
        assert tap == (1 if first > second else 4)


def test_weight_difference_bad_inputs_fail():
    with pytest.raises(MeasurementError):
        model_compare.weight_difference_pct(np.ones(6), np.ones(5), 0.8)
    with pytest.raises(MeasurementError):
        model_compare.weight_difference_pct(np.ones(6), np.ones(6), 0.0)


def test_fitted_weights_need_every_tap_to_move():
    # alternating bits give two windows, which cannot tell the taps apart
    table = clocked([0] * 8 + [1, 0] * 16, 1.6e-3 * UNITS, low=-0.4)
    record = ClockedRecord(table)
    indices = np.arange(20, len(record.output))
    output = np.interp(record.edges[indices + 1] - 1e-9, table["time"], table["vout"])
    with pytest.raises(MeasurementError, match="six weights"):
        model_compare.fitted_weights(record, indices, output)


def test_fitted_weights_need_one_output_an_instant():
    table, record = stream_record()
    with pytest.raises(MeasurementError):
        model_compare.fitted_weights(record, np.arange(8, 40), np.zeros(20))


# comparator offset
def offset_table(offset, flips=True):
    time = np.arange(0, 2500e-9, 0.5e-9)
    phase = (time - 10e-9) % 50e-9
    clock = np.where((time >= 10e-9) & (phase < 25e-9), 1.2, 0.0)
    vdiff = np.interp(time, [0, 60e-9, 2460e-9, 2500e-9], [-6e-3, -6e-3, 6e-3, 6e-3])
    strobes = 35e-9 + 50e-9 * np.arange(50)
    out = np.zeros_like(time)
    if flips:
        tripped = strobes[np.interp(strobes, time, vdiff) > offset][0]
        out[time >= tripped + 0.5e-9] = 1.2
    return {"time": time, "clock": clock, "out": out, "vdiff": vdiff, "supply": np.full_like(time, 1.2)}


@pytest.mark.parametrize("offset", [1e-3, -1e-3, 2.5e-3])
def test_comparator_offset_known(offset):
    # the ramp climbs 0.25 mV a strobe, so the reading lies within half of that
    assert model_compare.comparator_offset(offset_table(offset)) == pytest.approx(offset, abs=0.13e-3)


def test_comparator_that_never_flips_fails():
    with pytest.raises(MeasurementError, match="never"):
        model_compare.comparator_offset(offset_table(1e-3, flips=False))


def test_comparator_flip_at_the_first_strobe_fails():
    table = offset_table(1e-3)
    table["out"] = np.where(table["time"] > 45e-9, 1.2, 0.0)
    with pytest.raises(MeasurementError, match="second strobe"):
        model_compare.comparator_offset(table)
