import numpy as np
import pytest

import lpf_loop_post
from test_loop_post import exact_margin, resonant, two_pole, write_loop
from waveforms import MeasurementError

# 50 points a decade from 10 Hz to 1 GHz
FREQUENCY = np.logspace(1, 9, 401)


def write_modes(folder, loops, loads=("heavy", "light")):
    """Both loops of both modes at each load, each given as (gain, first pole, second pole)."""
    for load in loads:
        for mode, (dm, cm) in loops.items():
            write_loop(folder, "lpf", two_pole(*dm, FREQUENCY), two_pole(*cm, FREQUENCY), FREQUENCY)
            for loop in ("dm", "cm"):
                (folder / f"loop_lpf_{loop}.dat").rename(folder / f"lpf_loop_{load}_{mode}_{loop}.dat")


def test_worst_mode_in_both_orders(tmp_path):
    good = ((3e3, 1e3, 40e6), (1e3, 2e3, 40e6))
    poor = ((3e3, 1e3, 6e6), (1e3, 2e3, 8e6))
    for audio, wide in [(good, poor), (poor, good)]:
        write_modes(tmp_path, {"audio": audio, "wide": wide})
        figures = lpf_loop_post.measure(tmp_path)
        assert figures["pm_deg"] == pytest.approx(exact_margin(*poor[0])[0], abs=1.0)
        assert figures["cm_pm_deg"] == pytest.approx(exact_margin(*poor[1])[0], abs=1.0)
        assert figures["pm_deg"] < exact_margin(*good[0])[0] - 10


def test_loop_gain_at_1k(tmp_path):
    loops = ((3e3, 1e3, 40e6), (1e3, 2e3, 40e6))
    write_modes(tmp_path, {"audio": loops, "wide": loops})
    figures = lpf_loop_post.measure(tmp_path)
    expected = 20 * np.log10(abs(two_pole(3e3, 1e3, 40e6, np.array([1e3]))[0]))
    assert figures["heavy_audio_gain_1k_db"] == pytest.approx(expected, abs=0.05)


def test_missing_mode_fails(tmp_path):
    loops = ((3e3, 1e3, 40e6), (1e3, 2e3, 40e6))
    write_modes(tmp_path, {"audio": loops})
    with pytest.raises((MeasurementError, OSError)):
        lpf_loop_post.measure(tmp_path)


def test_open_loop_right_half_plane_pole_fails(tmp_path):
    # the stage's differential loop in the wide mode with its second pole moved
    # into the right half plane below crossover: no encirclement, a large margin
    loops = ((3e3, 1e3, 40e6), (1e3, 2e3, 40e6))
    write_modes(tmp_path, {"audio": loops, "wide": loops})
    s = 2j * np.pi * FREQUENCY
    unstable = 3e3 / ((1 + s / (2 * np.pi * 1e3)) * (1 - s / (2 * np.pi * 100e3)) * (1 + s / (2 * np.pi * 40e6)))
    write_loop(tmp_path, "lpf", unstable, two_pole(1e3, 2e3, 40e6, FREQUENCY), FREQUENCY)
    (tmp_path / "loop_lpf_dm.dat").rename(tmp_path / "lpf_loop_light_wide_dm.dat")
    with pytest.raises(MeasurementError, match="light load, wide mode, dm: .*not minimum-phase"):
        lpf_loop_post.measure(tmp_path)


def test_worst_load_in_both_orders(tmp_path):
    good = {"audio": ((3e3, 1e3, 40e6), (1e3, 2e3, 40e6)), "wide": ((3e3, 1e3, 40e6), (1e3, 2e3, 40e6))}
    poor = {"audio": ((3e3, 1e3, 6e6), (1e3, 2e3, 8e6)), "wide": ((3e3, 1e3, 40e6), (1e3, 2e3, 40e6))}
    for heavy, light in [(good, poor), (poor, good)]:
        write_modes(tmp_path, heavy, loads=("heavy",))
        write_modes(tmp_path, light, loads=("light",))
        figures = lpf_loop_post.measure(tmp_path)
        assert figures["pm_deg"] == pytest.approx(exact_margin(3e3, 1e3, 6e6)[0], abs=1.0)
        assert figures["cm_pm_deg"] == pytest.approx(exact_margin(1e3, 2e3, 8e6)[0], abs=1.0)


def test_missing_load_fails(tmp_path):
    loops = ((3e3, 1e3, 40e6), (1e3, 2e3, 40e6))
    write_modes(tmp_path, {"audio": loops, "wide": loops}, loads=("heavy",))
    with pytest.raises(MeasurementError, match="lpf_loop_light_audio_dm"):
        lpf_loop_post.measure(tmp_path)


def test_resonance_crossing_sets_the_margin(tmp_path):
    # the first crossing reads 87 degrees; the resonance's later crossings,
    # which 50 points a decade step over, set the figure
    loops = ((3e3, 1e3, 60e6), (1e3, 2e3, 40e6))
    write_modes(tmp_path, {"audio": loops, "wide": loops})
    fine = np.logspace(1, 9, 8001)
    write_loop(tmp_path, "lpf", resonant(fine, 30), two_pole(1e3, 2e3, 40e6, fine), fine)
    (tmp_path / "loop_lpf_dm.dat").rename(tmp_path / "lpf_loop_heavy_audio_dm.dat")
    figures = lpf_loop_post.measure(tmp_path)
    assert figures["heavy_wide_pm_deg"] == pytest.approx(exact_margin(*loops[0])[0], abs=1.0)
    assert figures["pm_deg"] < 20
