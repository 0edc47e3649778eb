import numpy as np
import pytest

import stream_post
from synthetic import PERIOD, UNITS, clocked, low_pass, write_table
from waveforms import MeasurementError

STEP = 78
STEP_BITS = 8
STREAM = STEP + STEP_BITS
STREAM_BITS = 40
EXTENSION = 13
# the stage: 420 kHz, Butterworth, slightly below unity gain, 2 mV of offset
CORNER = 2 * np.pi * 420e3
QUALITY = 1 / np.sqrt(2)
# full scale of 1.6 mV a unit
FULL_SCALE = 1.6e-3 * UNITS.sum()


def stream_bits(stream=None):
    generator = np.random.default_rng(7)
    if stream is None:
        stream = generator.integers(0, 2, size=STREAM_BITS)
    # as the deck runs past the stream, two clocks for the register and 13 for the stage
    return np.array([0] * 70 + [0] * 8 + [1] * STEP_BITS + list(stream) + [0] * (2 + EXTENSION))


def stream_table(bits, weights=1.6e-3 * UNITS, low=-0.4, current=-1.5e-3, **options):
    table = clocked(bits, weights, low=low, **options)
    table["aout"] = low_pass(table["time"], table["vout"], CORNER, QUALITY, gain=0.98, offset=2e-3)
    ones = np.ones_like(table["time"])
    table["supply"] = 1.2 * ones
    table["supply_current"] = current * ones
    # the stimulus sends the step one clock before tap 0 sees it, as the logic's register does
    table["step_at"] = (STEP - 1) * PERIOD * ones
    table["step_length"] = STEP_BITS * ones
    table["stream_length"] = STREAM_BITS * ones
    return table


def measure(tmp_path, table):
    path = tmp_path / "stream.dat"
    write_table(path, table)
    return stream_post.measure(str(path))


def test_full_scale_and_error(tmp_path):
    bits = stream_bits()
    offsets = np.zeros(len(bits))
    offsets[100] = 0.004
    figures = measure(tmp_path, stream_table(bits, offsets=offsets))
    assert figures["fs_vpp"] == pytest.approx(FULL_SCALE, abs=1e-4)
    assert figures["stream_error_pct"] == pytest.approx(100 * 0.004 / FULL_SCALE, abs=0.01)
    # the step's settled zero level, the full-scale edge, then the 40 bits
    assert figures["stream_cycles"] == STEP_BITS + STREAM_BITS + 1


@pytest.mark.parametrize("positive, negative", [(95, 110), (110, 95)])
def test_larger_negative_error_in_both_orders(tmp_path, positive, negative):
    bits = stream_bits()
    offsets = np.zeros(len(bits))
    offsets[positive] = 0.004
    offsets[negative] = -0.006
    figures = measure(tmp_path, stream_table(bits, offsets=offsets))
    assert figures["stream_error_pct"] == pytest.approx(100 * 0.006 / FULL_SCALE, abs=0.01)


def test_step_found_by_its_time_when_the_stream_holds_six_ones(tmp_path):
    stream = np.zeros(STREAM_BITS, dtype=int)
    stream[[1, 4, 5]] = 1
    stream[20:27] = 1
    bits = stream_bits(stream)
    offsets = np.zeros(len(bits))
    # an error early in the stream, before its run of ones
    offsets[STREAM + 6] = -0.005
    figures = measure(tmp_path, stream_table(bits, offsets=offsets))
    assert figures["fs_vpp"] == pytest.approx(FULL_SCALE, abs=1e-4)
    assert figures["stream_error_pct"] == pytest.approx(100 * 0.005 / FULL_SCALE, abs=0.01)


def test_cut_stream_fails(tmp_path):
    table = stream_table(stream_bits())
    keep = table["time"] < (STREAM + 4.9) * PERIOD
    with pytest.raises(MeasurementError, match="after 4 of the stream's 40 bits"):
        measure(tmp_path, {name: value[keep] for name, value in table.items()})


def test_step_away_from_its_stimulus_time_fails(tmp_path):
    table = stream_table(stream_bits())
    table["step_at"] = table["step_at"] - 10 * PERIOD
    with pytest.raises(MeasurementError):
        measure(tmp_path, table)


def test_stimulus_must_be_a_constant_whole_count(tmp_path):
    table = stream_table(stream_bits())
    table["stream_length"] = table["stream_length"] + 0.5
    with pytest.raises(MeasurementError, match="whole number"):
        measure(tmp_path, table)
    table = stream_table(stream_bits())
    table["step_at"] = table["step_at"] + 1e-9 * np.arange(len(table["time"])) / len(table["time"])
    with pytest.raises(MeasurementError, match="not constant"):
        measure(tmp_path, table)


def test_record_without_stimulus_fails(tmp_path):
    table = stream_table(stream_bits())
    del table["step_at"]
    with pytest.raises(MeasurementError, match="no column step_at"):
        measure(tmp_path, table)


def test_double_gain_doubles_full_scale(tmp_path):
    figures = measure(tmp_path, stream_table(stream_bits(), 3.2e-3 * UNITS, low=-0.8))
    assert figures["fs_vpp"] == pytest.approx(2 * FULL_SCALE, abs=1e-4)
    assert figures["stream_error_pct"] < 0.05


def test_inverted_output_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure(tmp_path, stream_table(stream_bits(), -1.6e-3 * UNITS, low=0.4))


def test_slow_output_shows_as_error(tmp_path):
    # a 15 ns time constant leaves e^-3.3 of each step at the sample, and the
    # output still moves there
    with pytest.raises(MeasurementError, match="still moves"):
        measure(tmp_path, stream_table(stream_bits(), tau=15e-9))


def test_output_sampled_on_time_and_half_a_clock_early(tmp_path, monkeypatch):
    # a 6 ns time constant leaves e^-8.2 of each step at the settled instant
    # (0.009% of full scale) and e^-4 of it half a clock earlier (0.57%)
    table = stream_table(stream_bits(), tau=6e-9)
    figures = measure(tmp_path, table)
    assert figures["stream_error_pct"] == pytest.approx(0.0089, abs=0.0005)
    assert figures["stream_settling_pct"] < 0.02

    import fir
    early = fir.SETTLE_MARGIN + PERIOD / 2
    monkeypatch.setattr(fir, "SETTLE_MARGIN", early)
    monkeypatch.setattr(stream_post, "SETTLE_MARGIN", early)
    with pytest.raises(MeasurementError, match="still moves"):
        measure(tmp_path, table)


def test_clock_recorded_half_a_clock_ahead_fails(tmp_path):
    # clock, data and reset half a period ahead of the output, so every instant
    # lands half a clock early on the output
    table = stream_table(stream_bits(), tau=6e-9)
    time = table["time"]
    for name in ("clock", "data", "reset"):
        table[name] = np.interp(time + PERIOD / 2, time, table[name])
    with pytest.raises(MeasurementError, match="still moves"):
        measure(tmp_path, table)


def test_power_over_the_step_and_the_stream(tmp_path):
    table = stream_table(stream_bits())
    # 1.5 mA from 1.2 V over the step and the stream, three times that before
    step_at = (STEP - 1) * PERIOD
    table["supply_current"] = np.where(table["time"] < step_at, -4.5e-3, -1.5e-3)
    assert measure(tmp_path, table)["power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_supply_taking_in_power_fails(tmp_path):
    with pytest.raises(MeasurementError, match="takes in power"):
        measure(tmp_path, stream_table(stream_bits(), current=1.5e-3))


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stream_post.main() == 1
    assert "no waveform file" in capsys.readouterr().out


# the stage at the pins

def audio_table(quality=QUALITY, gain=0.98, changes=(), tau=0.3e-9):
    table = stream_table(stream_bits(), tau=tau)
    table["aout"] = low_pass(table["time"], table["vout"], CORNER, quality, gain=gain, offset=2e-3, changes=changes)
    return table


def stage_of(tmp_path, table):
    """The stage fitted by stream_post, with what audio_errors needs."""
    path = tmp_path / "stream.dat"
    write_table(path, table)
    table, record, times, low_index, high_index, end = stream_post.read_stream(str(path))
    low = record.output[low_index]
    full_scale = record.output[high_index] - low
    stage = stream_post.fit_stage(table, record.edges[low_index])
    return stage, lambda fitted: stream_post.audio_errors(table, record, fitted, low, full_scale, low_index,
                                                          high_index + 1, end)


def test_stage_recovered_and_its_stream_predicted(tmp_path):
    figures = measure(tmp_path, audio_table())
    assert figures["audio_fc_khz"] == pytest.approx(420, rel=0.01)
    assert figures["audio_q"] == pytest.approx(QUALITY, rel=0.01)
    assert figures["audio_gain"] == pytest.approx(0.98, rel=0.01)
    assert figures["audio_error_pct"] < 0.05
    # the stream's 40 settled instants and then 11 more for the stage's 0.54 us delay
    assert figures["audio_cycles"] == STREAM_BITS + 11
    # the figures at the amplifier stay as they were
    assert figures["fs_vpp"] == pytest.approx(FULL_SCALE, abs=1e-4)
    assert figures["stream_cycles"] == STEP_BITS + STREAM_BITS + 1


def test_peaking_stage_recovered(tmp_path):
    figures = measure(tmp_path, audio_table(quality=2 * QUALITY))
    assert figures["audio_q"] == pytest.approx(2 * QUALITY, rel=0.01)
    # the amplifier's 0.3 ns lag against the ideal staircase, on a steeper output
    assert figures["audio_error_pct"] < 0.1


def test_stage_with_double_q_predicts_a_large_error(tmp_path):
    stage, errors = stage_of(tmp_path, audio_table())
    assert stage["gain"] > 0
    assert np.max(np.abs(errors(stage))) < 0.05
    assert np.max(np.abs(errors({**stage, "q": 2 * stage["q"]}))) > 5


def test_inverting_stage_shows_as_error(tmp_path):
    figures = measure(tmp_path, audio_table(gain=-0.98))
    assert figures["audio_gain"] == pytest.approx(-0.98, rel=0.01)
    assert figures["audio_error_pct"] > 20


@pytest.mark.parametrize("positive, negative", [(STREAM + 10, STREAM + 30), (STREAM + 30, STREAM + 10)])
def test_larger_audio_error_in_both_orders(tmp_path, positive, negative):
    table = audio_table()
    time = table["time"]
    for edge, size in [(positive, 0.003), (negative, -0.005)]:
        # a short bump on the pins at the settled instant after that edge
        instant = (edge + 1.5) * PERIOD - 1e-9
        table["aout"] = table["aout"] + size * ((time > instant - 5e-9) & (time < instant + 2e-9))
    expected = 100 * 0.005 / (0.98 * FULL_SCALE)
    assert measure(tmp_path, table)["audio_error_pct"] == pytest.approx(expected, abs=0.03)


def test_record_cut_inside_the_stage_response_fails(tmp_path):
    table = audio_table()
    # the stream's settled outputs are all in, the stage's 11 clocks after them are not
    keep = table["time"] < (STREAM + STREAM_BITS + 8) * PERIOD
    with pytest.raises(MeasurementError, match="before the stage's response"):
        measure(tmp_path, {name: value[keep] for name, value in table.items()})


def test_record_without_the_pins_fails(tmp_path):
    table = audio_table()
    del table["aout"]
    with pytest.raises(MeasurementError, match="no column aout"):
        measure(tmp_path, table)
