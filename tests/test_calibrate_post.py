import numpy as np
import pytest

import calibrate_post
from synthetic import PERIOD, UNITS, calibrate_bits, clocked, write_table
from waveforms import MeasurementError

WEIGHTS = 1.6e-3 * UNITS


def calibrating(valid_from, release_cycle=2.0, weights=WEIGHTS):
    """Output off by a missing tap 3 until edge valid_from, as while tap 3 is trimmed."""
    bits = calibrate_bits()
    offsets = np.array([0.0 if i >= valid_from else -0.2 for i in range(len(bits))])
    return recorded(clocked(bits, weights, low=-0.4, release_cycle=release_cycle, offsets=offsets),
                    done_cycle=valid_from - 1)


def recorded(table, done_cycle, vr=None):
    """A calibrate table with vr steady at 0.4 V and done rising at done_cycle."""
    time = table["time"]
    table["vr"] = np.full_like(time, 0.4) if vr is None else vr
    table["done"] = np.where(time < done_cycle * PERIOD, 0.0, 1.2)
    return table


def write_run(folder, table, codes=(16, 16, 16, 16, 16, 16), vdd=1.2):
    """calibrate.dat and the trim lines that the deck prints; bit k of tap n is line 5 n + k."""
    write_table(folder / "calibrate.dat", table)
    lines = [f"v(vdd)[last] = {vdd:e}"]
    for tap, code in enumerate(codes):
        for bit in range(5):
            lines.append(f"v(trim{5 * tap + bit})[last] = {vdd * ((code >> bit) & 1):e}")
    (folder / "trim.txt").write_text("\n".join(lines) + "\n")


def test_figures_of_a_known_run(tmp_path):
    write_run(tmp_path, calibrating(valid_from=64))
    figures = calibrate_post.measure(str(tmp_path))
    # edge 64 lies 64.5 periods from the start and the reset is released at 2
    assert figures["first_valid_cycles"] == pytest.approx(62.5, abs=0.01)
    assert figures["tap_error_pct"] == pytest.approx(0, abs=0.01)
    assert figures["notch_db"] > 100
    assert figures["impulse_fs_v"] == pytest.approx(0.8032, abs=1e-4)
    # done at 63 periods, released at 2
    assert figures["done_cycles"] == pytest.approx(61, abs=0.01)


def test_first_valid_follows_the_release(tmp_path):
    write_run(tmp_path, calibrating(valid_from=30, release_cycle=10.0))
    assert calibrate_post.measure(str(tmp_path))["first_valid_cycles"] == pytest.approx(20.5, abs=0.01)


def test_small_error_is_valid_and_large_is_not(tmp_path):
    bits = calibrate_bits()
    # 0.5% of full scale at edge 70 is valid, 2% at edge 70 is not
    for size, expected in [(0.005, 62.5), (0.02, 69.5)]:
        offsets = np.array([-0.2 if i < 64 else 0.0 for i in range(len(bits))])
        offsets[70] += size * WEIGHTS.sum()
        write_run(tmp_path, recorded(clocked(bits, WEIGHTS, low=-0.4, offsets=offsets), done_cycle=63))
        assert calibrate_post.measure(str(tmp_path))["first_valid_cycles"] == pytest.approx(expected, abs=0.01)


def test_swapped_taps_read_as_swapped(tmp_path):
    write_run(tmp_path, calibrating(valid_from=64, weights=WEIGHTS[[0, 2, 1, 3, 4, 5]]))
    figures = calibrate_post.measure(str(tmp_path))
    assert figures["notch_db"] == pytest.approx(20 * np.log10(502 / 154), abs=0.01)
    assert figures["tap_error_pct"] > 90


def test_truncated_waveform_fails(tmp_path):
    table = calibrating(valid_from=64)
    keep = table["time"] < 83 * PERIOD
    write_run(tmp_path, {name: value[keep] for name, value in table.items()})
    with pytest.raises(MeasurementError):
        calibrate_post.measure(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        calibrate_post.measure(str(tmp_path))
    write_run(tmp_path, calibrating(valid_from=64))
    (tmp_path / "trim.txt").unlink()
    with pytest.raises(MeasurementError):
        calibrate_post.measure(str(tmp_path))


def test_main_reports_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert calibrate_post.main() == 1
    assert "no waveform file" in capsys.readouterr().out


def test_trim_codes_bit_order(tmp_path):
    # 1 and 16 differ only in which line is the LSB
    write_run(tmp_path, calibrating(valid_from=64), codes=(1, 16, 30, 2, 17, 31))
    figures = calibrate_post.measure(str(tmp_path))
    assert [figures[f"trim_code{k}"] for k in range(6)] == [1, 16, 30, 2, 17, 31]
    assert figures["trim_margin"] == 0
    assert figures["pair_code_split"] == 30


def test_trim_margin_and_pair_split_in_both_orders():
    assert calibrate_post.trim_margin([3, 16, 16, 16, 16, 27]) == 3
    assert calibrate_post.trim_margin([29, 16, 16, 16, 16, 5]) == 2
    assert calibrate_post.pair_code_split([16, 15, 14, 17, 15, 16]) == 3
    assert calibrate_post.pair_code_split([16, 18, 20, 20, 14, 16]) == 4


def test_trim_lines_judged_against_the_supply():
    levels = {"vdd": 1.32, **{f"trim{k}": 0.0 for k in range(30)}}
    levels["trim4"] = 0.7
    levels["trim9"] = 0.6
    assert calibrate_post.trim_codes(levels)[:2] == [16, 0]


def test_garbled_or_missing_trim_lines_fail(tmp_path):
    write_run(tmp_path, calibrating(valid_from=64))
    path = tmp_path / "trim.txt"
    text = path.read_text()
    for broken in [text.replace("v(trim17)[last] = ", "v(trim17)[last] = x"),
                   text.replace("v(trim29)", "v(trim 29)"),
                   "\n".join(line for line in text.splitlines() if "trim12)" not in line),
                   "\n".join(line for line in text.splitlines() if "vdd" not in line)]:
        path.write_text(broken)
        with pytest.raises(MeasurementError):
            calibrate_post.measure(str(tmp_path))


def test_vr_swing_either_sign(tmp_path):
    table = calibrating(valid_from=64)
    time = table["time"]
    for kick, expected in [(0.012, 12.0), (-0.02, 20.0)]:
        vr = np.full_like(time, 0.4)
        vr[(time > 30 * PERIOD) & (time < 31 * PERIOD)] += kick
        # a kick before release and one long after done are outside the record
        vr[(time > 0.2 * PERIOD) & (time < 0.5 * PERIOD)] += 0.1
        vr[time > 70 * PERIOD] -= 0.1
        write_run(tmp_path, recorded(table, done_cycle=63, vr=vr))
        assert calibrate_post.measure(str(tmp_path))["vr_swing_mv"] == pytest.approx(expected, abs=0.01)


def test_done_must_rise_once(tmp_path):
    table = calibrating(valid_from=64)
    table["done"] = np.zeros_like(table["time"])
    write_run(tmp_path, table)
    with pytest.raises(MeasurementError):
        calibrate_post.measure(str(tmp_path))


def test_stuck_comparator_fails(tmp_path):
    # every trial bit kept (cmp stuck low) or every one dropped (stuck high):
    # the weights are still good, so only the decisions can tell
    for code, state in [(31, "low"), (0, "high")]:
        write_run(tmp_path, calibrating(valid_from=64), codes=(code,) * 6)
        with pytest.raises(MeasurementError, match=state):
            calibrate_post.measure(str(tmp_path))


def test_comparator_that_changes_once_passes(tmp_path):
    # one dropped bit among 30, in the first tap and in the last
    for codes in [(30, 31, 31, 31, 31, 31), (31, 31, 31, 31, 31, 15), (1, 0, 0, 0, 0, 0)]:
        write_run(tmp_path, calibrating(valid_from=64), codes=codes)
        figures = calibrate_post.measure(str(tmp_path))
        assert [figures[f"trim_code{k}"] for k in range(6)] == list(codes)
    write_run(tmp_path, calibrating(valid_from=64), codes=(16, 15, 17, 16, 14, 16))
    assert calibrate_post.measure(str(tmp_path))["trim_margin"] == 14
