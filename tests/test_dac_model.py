import os
import subprocess

import numpy as np
import pytest

import second_order
from fir import notch_db
from model_cases import UNIT_CURRENT
from synthetic import UNITS
from waveforms import read_table, sample

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PERIOD_NS = 50.0
FIRST_EDGE_NS = 100.0
CODES = [16, 17, 15, 18, 16, 14]


def compile_model(folder, top, bench):
    """The model with one bench, compiled by Icarus into folder."""
    build = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", top,
                    os.path.join(ROOT, "model/dac_model.sv"), os.path.join(ROOT, bench)],
                   check=True)
    return build


@pytest.fixture(scope="module")
def replay_build(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"), "model_replay", "benches/model_replay.sv")


def currents(mismatch=1.0):
    law = np.array([0.92 + 0.005 * code for code in range(32)])
    table = np.outer(UNITS * UNIT_CURRENT, law)
    table[5] *= mismatch
    return table


def parameter_file(path, table, transimpedance=1600.0, offset=-3e-3):
    with open(path, "w") as handle:
        handle.write("# nominal but for tap 5\n")
        for (tap, code), value in np.ndenumerate(table):
            handle.write(f"tap_current {tap} {code} {value:.9e}\n")
        handle.write(f"transimpedance {transimpedance}\noutput_offset {offset}\n")


def replay(build, folder, bits, table, extra=""):
    parameter_file(folder / "parameters.txt", table)
    with open(folder / "parameters.txt", "a") as handle:
        handle.write(extra)
    with open(folder / "stimulus.txt", "w") as handle:
        handle.write(f"period {PERIOD_NS}\n")
        handle.writelines(f"code {tap} {code}\n" for tap, code in enumerate(CODES))
        handle.writelines(f"edge {FIRST_EDGE_NS + n * PERIOD_NS} {bit}\n" for n, bit in enumerate(bits))
    return subprocess.run(["vvp", "-n", str(build), "+parameters=parameters.txt", "+stimulus=stimulus.txt",
                           "+waveform=model.dat"], cwd=folder, capture_output=True, text=True)


def settled(folder, count):
    """Output 1 ns before each next falling edge, as the bench samples it."""
    table = read_table(folder / "model.dat", ["vout"], min_rows=2)
    times = 1e-9 * (FIRST_EDGE_NS + PERIOD_NS * np.arange(1, count) - 1.0)
    return sample(table["time"], table["vout"], times)


def weights(table):
    return np.array([2 * 1600.0 * table[tap, code] for tap, code in enumerate(CODES)])


def test_impulse_gives_the_weights_in_tap_order(replay_build, tmp_path):
    bits = [0] * 8 + [1] + [0] * 8
    table = currents()
    result = replay(replay_build, tmp_path, bits, table)
    assert result.returncode == 0, result.stdout + result.stderr
    levels = settled(tmp_path, len(bits))
    low = -3e-3 - 1600.0 * sum(table[tap, code] for tap, code in enumerate(CODES))
    assert levels[7] == pytest.approx(low, abs=1e-6)
    assert levels[8:14] - low == pytest.approx(weights(table), abs=1e-6)
    assert levels[14] == pytest.approx(low, abs=1e-6)


def test_output_moves_at_the_falling_edge(replay_build, tmp_path):
    bits = [0] * 8 + [1] * 8
    result = replay(replay_build, tmp_path, bits, currents())
    assert result.returncode == 0, result.stdout + result.stderr
    table = read_table(tmp_path / "model.dat", ["vout"], min_rows=2)
    edge = 1e-9 * (FIRST_EDGE_NS + 8 * PERIOD_NS)
    before_rise, before_fall, after = sample(table["time"], table["vout"],
                                             [edge - 26e-9, edge - 0.1e-9, edge + 30e-9])
    assert before_fall == pytest.approx(before_rise, abs=1e-9)
    assert after - before_fall == pytest.approx(weights(currents())[0], rel=1e-3)


def test_notch_in_the_model_matches_python(replay_build, tmp_path):
    table = currents(mismatch=1.01)
    result = replay(replay_build, tmp_path, [0] * 8, table)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = [line for line in result.stdout.splitlines() if line.startswith("model_notch_db")]
    assert len(printed) == 1
    model = float(printed[0].split("=")[1])
    assert model == pytest.approx(notch_db(weights(table)), abs=0.01)
    # codes 15 and 18 on the 156-unit pair leave 2.3 units of 502, about 47 dB
    assert 44 < model < 49


def test_unknown_parameter_fails(replay_build, tmp_path):
    result = replay(replay_build, tmp_path, [0] * 8, currents(), extra="transimpedence 1600\n")
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr


def test_garbled_parameter_line_fails(replay_build, tmp_path):
    result = replay(replay_build, tmp_path, [0] * 8, currents(), extra="tap_current 0 1 2 3 4\n")
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr


# the reconstruction stage

@pytest.fixture(scope="module")
def stage_build(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("stage"), "stage_tb", "tests/cases/stage_tb.sv")


def stage_gain_db(build, folder, frequency, *options):
    result = subprocess.run(["vvp", "-n", str(build), f"+frequency={frequency}", *options],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout + result.stderr
    table = read_table(folder / "stage.dat", ["in", "out"], min_rows=100)
    phase = 2 * np.pi * frequency * table["time"]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    amplitudes = [np.hypot(*np.linalg.lstsq(basis, table[name], rcond=None)[0][:2]) for name in ("in", "out")]
    return 20 * np.log10(amplitudes[1] / amplitudes[0])


@pytest.mark.parametrize("mode, corner, quality, gain", [(0, 300e3, 1.3, 0.9), (1, 2e6, 0.6, 1.05)])
def test_stage_follows_its_second_order_response(stage_build, tmp_path, mode, corner, quality, gain):
    w0 = 2 * np.pi * corner
    options = [f"+mode={mode}", f"+w0={w0}", f"+q={quality}", f"+gain={gain}"]
    for frequency in (corner / 4, corner, 3 * corner):
        expected = 20 * np.log10(abs(second_order.response(frequency, w0, quality, gain)))
        assert stage_gain_db(stage_build, tmp_path, frequency, *options) == pytest.approx(expected, abs=0.1)


def test_wide_pin_chooses_the_waveform_mode(stage_build, tmp_path):
    # the nominal 420 kHz stage is 3 dB down at its corner and the 2 MHz one nearly flat
    assert stage_gain_db(stage_build, tmp_path, 420e3, "+mode=0") == pytest.approx(-3.01, abs=0.1)
    assert stage_gain_db(stage_build, tmp_path, 420e3, "+mode=1") == pytest.approx(0.0, abs=0.1)


def test_stage_parameters_come_as_a_set(replay_build, tmp_path):
    complete = "".join(f"stage_{name} {mode} {value}\n" for mode in (0, 1)
                       for name, value in (("w0", 2.6e6), ("q", 0.7), ("gain", 1.0)))
    result = replay(replay_build, tmp_path, [0] * 8, currents(), extra=complete)
    assert result.returncode == 0 and "FATAL" not in result.stdout + result.stderr, result.stdout
    missing = complete.replace("stage_q 1 0.7\n", "")
    result = replay(replay_build, tmp_path, [0] * 8, currents(), extra=missing)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
