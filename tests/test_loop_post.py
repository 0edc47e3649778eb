import os

import numpy as np
import pytest

import loop_post
import ota_view
from synthetic import write_table
from waveforms import MeasurementError

# 40 points a decade from 100 Hz to 2 GHz, as the deck's ac analyses
FREQUENCY = np.logspace(2, np.log10(2e9), int(40 * np.log10(2e7)) + 1)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(gain, first, second):
    """Phase margin of the two-pole loop, from its crossing found by bisection."""
    low, high = first, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(two_pole(gain, first, second, np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second)), low


# a driver of output impedance OUTPUT into the feedback side's load LOAD, both
# finite, so that neither injection alone gives the return ratio
OUTPUT = 1e3


def load(frequency=FREQUENCY):
    return 1 / (1 / 1.6e3 + 2j * np.pi * frequency * 0.5e-12)


def probes(loop, frequency=FREQUENCY):
    """One side's probe quantities for a driver -A v(fb) behind OUTPUT into the load.

    A is chosen so that the true return ratio A Z / (Z + OUTPUT) equals loop.
    """
    impedance = load(frequency)
    gain = loop * (impedance + OUTPUT) / impedance
    fb = 1 / (-gain - OUTPUT / impedance - 1)
    out = fb + 1
    current = -(1 + gain) * impedance / (OUTPUT + impedance * (1 + gain))
    return out, fb, current


def write_loop(folder, code, tdm, tcm, frequency=FREQUENCY):
    for mode, loop, sign in [("dm", tdm, -1), ("cm", tcm, 1)]:
        out, fb, current = probes(loop, frequency)
        columns = {"frequency": frequency}
        for name, value in [("outp", out), ("outn", sign * out), ("fbp", fb), ("fbn", sign * fb),
                            ("iprbp", current), ("iprbn", sign * current)]:
            columns[f"{name}_re"] = value.real
            columns[f"{name}_im"] = value.imag
        write_table(folder / f"loop_{code}_{mode}.dat", columns)


def test_return_ratio_of_a_bilateral_loop(tmp_path):
    # each injection alone is off by the driver's output impedance
    loop = two_pole(1e4, 5e3, 60e6)
    write_loop(tmp_path, "101010", loop, 0.5 * loop)
    for mode, sign, expected in [("dm", -1, loop), ("cm", 1, 0.5 * loop)]:
        frequency, measured = loop_post.read_probes(tmp_path / f"loop_101010_{mode}.dat")
        ratio = loop_post.return_ratio(measured, sign)
        assert np.allclose(ratio, expected, rtol=1e-6)
        out, fb, _ = probes(expected)
        assert not np.allclose(-out / fb, expected, rtol=0.1)


def test_modes_are_not_mixed(tmp_path):
    # the common-mode file read as differential gives nonsense, not the same loop
    loop = two_pole(1e4, 5e3, 60e6)
    write_loop(tmp_path, "101010", loop, loop)
    _, measured = loop_post.read_probes(tmp_path / "loop_101010_cm.dat")
    with pytest.raises(loop_post.MeasurementError):
        loop_post.return_ratio(measured, -1)


def test_two_pole_margin_within_one_degree():
    for second in [30e6, 60e6, 150e6]:
        expected, crossing = exact_margin(1e4, 5e3, second)
        loop = two_pole(1e4, 5e3, second)
        assert loop_post.phase_margin(FREQUENCY, loop) == pytest.approx(expected, abs=1.0)
        assert loop_post.crossover(FREQUENCY, loop)[0] == pytest.approx(crossing, rel=0.02)


def test_known_margins_are_far_apart():
    # 45 and 76 degrees, well apart, so a factor in the phase would show
    wide = loop_post.phase_margin(FREQUENCY, two_pole(1e4, 5e3, 150e6))
    narrow = loop_post.phase_margin(FREQUENCY, two_pole(1e4, 5e3, 50e6))
    assert narrow == pytest.approx(exact_margin(1e4, 5e3, 50e6)[0], abs=1.0)
    assert wide - narrow > 20


def test_sign_flip_fails():
    # positive feedback at low frequency has no phase margin
    with pytest.raises(MeasurementError):
        loop_post.phase_margin(FREQUENCY, -two_pole(1e4, 5e3, 60e6))


def test_open_loop_right_half_plane_pole_fails():
    # the common-mode loop read at cms/cmi with the summing-node path closed:
    # about -146 at DC and a right-half-plane pole near 1 MHz; the closed loop is
    # stable, and the crossing alone reads like a healthy margin
    s = 2j * np.pi * FREQUENCY
    loop = 146 / ((s / (2 * np.pi * 1.1e6) - 1) * (1 + s / (2 * np.pi * 300e6)))
    assert abs(loop[0] + 146) < 1
    with pytest.raises(MeasurementError, match="not negative"):
        loop_post.phase_margin(FREQUENCY, loop)


def test_loop_whose_one_plus_t_circles_the_origin_fails():
    # positive at DC, but a right-half-plane zero carries the loop round -1
    # while its gain is still above 0 dB, so the closed loop is unstable
    s = 2j * np.pi * FREQUENCY
    loop = 1e3 * (1 - s / (2 * np.pi * 1e5)) / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e7)))
    with pytest.raises(MeasurementError, match="circles"):
        loop_post.phase_margin(FREQUENCY, loop)


def test_gain_below_0db_fails():
    with pytest.raises(MeasurementError):
        loop_post.phase_margin(FREQUENCY, two_pole(0.5, 5e3, 60e6))


def test_gain_that_never_crosses_fails():
    # the record ends at 2 GHz while the gain is still above 0 dB
    with pytest.raises(MeasurementError):
        loop_post.phase_margin(FREQUENCY, two_pole(1e9, 5e6, 1e12))


def measured(tmp_path, seconds):
    """Figures of a run whose three codes have second poles seconds[code]."""
    for code, second in zip(loop_post.CODES, seconds):
        loop = two_pole(1e4, 5e3, second)
        write_loop(tmp_path, code, loop, two_pole(300, 1e5, second / 2))
    return loop_post.measure(str(tmp_path))


def test_worst_code_in_both_orders(tmp_path):
    narrow, _ = exact_margin(1e4, 5e3, 40e6)
    for seconds in [(40e6, 150e6, 150e6), (150e6, 150e6, 40e6)]:
        figures = measured(tmp_path, seconds)
        assert figures["pm_deg"] == pytest.approx(narrow, abs=1.0)
        assert figures["cmfb_pm_deg"] == pytest.approx(exact_margin(300, 1e5, 20e6)[0], abs=1.0)


def test_crossover_and_gain_from_mid_scale(tmp_path):
    figures = measured(tmp_path, (60e6, 150e6, 150e6))
    assert figures["dc_gain_db"] == pytest.approx(80, abs=0.01)
    assert figures["cm_dc_gain_db"] == pytest.approx(20 * np.log10(300), abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(exact_margin(1e4, 5e3, 60e6)[1] / 1e6, rel=0.02)


def test_truncated_file_fails(tmp_path):
    measured(tmp_path, (60e6, 60e6, 60e6))
    path = tmp_path / "loop_111111_dm.dat"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(MeasurementError):
        loop_post.measure(str(tmp_path))


def test_record_cut_before_the_crossing_fails(tmp_path):
    measured(tmp_path, (60e6, 60e6, 60e6))
    keep = FREQUENCY < 1e6
    loop = two_pole(1e4, 5e3, 60e6)
    write_loop(tmp_path, "000000", loop[keep], loop[keep], FREQUENCY[keep])
    with pytest.raises(MeasurementError):
        loop_post.measure(str(tmp_path))


def test_missing_code_fails(tmp_path):
    measured(tmp_path, (60e6, 60e6, 60e6))
    (tmp_path / "loop_101010_cm.dat").unlink()
    with pytest.raises(MeasurementError):
        loop_post.measure(str(tmp_path))


def test_main_refuses_the_schematic(tmp_path, monkeypatch, capsys):
    measured(tmp_path, (60e6, 60e6, 60e6))
    ota = open(os.path.join(ota_view.ROOT, "circuits", "ota.sp")).read()
    (tmp_path / "cells.spice").write_text(ota)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_post.main() == 1
    assert "schematic" in capsys.readouterr().out


def test_bode_weight_limits():
    # the whole weight is pi^2 / 2, so a constant slope of -20 dB a decade gives -90 degrees
    assert loop_post.bode_weight(np.array([50.0]))[0] == pytest.approx(np.pi ** 2 / 4, abs=1e-12)
    # both series agree where they meet
    below, above = loop_post.bode_weight(np.array([1 - 1e-9, 1.0]))
    assert above == pytest.approx(below, abs=1e-6)
    assert loop_post.bode_weight(np.array([-0.5]))[0] == pytest.approx(-1.19659, abs=1e-5)


def test_minimum_phase_of_known_loops():
    # one pole at 5 kHz, and two poles with a zero
    at = np.array([500.0, 5e3, 50e3, 1e6])
    loop = two_pole(1e4, 5e3, 60e6)
    assert np.allclose(loop_post.minimum_phase(FREQUENCY, np.abs(loop), at),
                       -np.degrees(np.arctan(at / 5e3) + np.arctan(at / 60e6)), atol=0.5)
    s = 2j * np.pi * FREQUENCY
    loop = 1e3 * (1 + s / (2 * np.pi * 1e5)) / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e4)))
    expected = np.degrees(np.arctan(at / 1e5) - np.arctan(at / 1e3) - np.arctan(at / 1e4))
    assert np.allclose(loop_post.minimum_phase(FREQUENCY, np.abs(loop), at), expected, atol=0.5)


def test_open_loop_right_half_plane_pole_without_encirclement_fails():
    # T = 2000 / ((1 - s/w1) (1 + s/w2) (1 + s/w3)^2) with poles at 10 kHz
    # (right half plane), 1 kHz and 200 MHz: positive at DC and no turn of
    # 1 + T around the origin, so the winding count sees nothing; the crossing
    # reads 176.3 degrees while the closed loop has a pole near 146 kHz in the
    # right half plane
    s = 2j * np.pi * FREQUENCY
    loop = 2000 / ((1 - s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 200e6)) ** 2)
    loop_post.check_nyquist(loop)
    _, phase = loop_post.crossover(FREQUENCY, loop)
    assert 180 + phase == pytest.approx(176.3, abs=0.2)
    with pytest.raises(MeasurementError, match="not minimum-phase"):
        loop_post.phase_margin(FREQUENCY, loop)

    # the same magnitude with the pole in the left half plane passes, with the
    # thin margin that its crossing near 141 kHz really has
    stable = 2000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 200e6)) ** 2)
    crossing, _ = loop_post.crossover(FREQUENCY, stable)
    expected = 180 - np.degrees(np.arctan(crossing / 1e4) + np.arctan(crossing / 1e3) + 2 * np.arctan(crossing / 200e6))
    assert expected == pytest.approx(4.4, abs=0.1)
    assert loop_post.phase_margin(FREQUENCY, stable) == pytest.approx(expected, abs=0.2)


def test_phase_behind_its_magnitude_fails():
    # a delay of 1 us puts 36 degrees of lag at 100 kHz, below the 5 MHz crossover
    s = 2j * np.pi * FREQUENCY
    loop = two_pole(1e4, 5e3, 60e6) * np.exp(-s * 1e-6)
    with pytest.raises(MeasurementError, match="not minimum-phase"):
        loop_post.check_gain_phase(FREQUENCY, loop)
    assert abs(loop_post.check_gain_phase(FREQUENCY, two_pole(1e4, 5e3, 60e6))) < 0.5


def test_crossover_too_near_the_record_start_fails():
    with pytest.raises(MeasurementError, match="too close"):
        loop_post.check_gain_phase(FREQUENCY, two_pole(10, 100, 1e9))


def test_fine_record_is_judged_like_a_coarse_one():
    # 1000 points a decade, as the stage's loop bench runs: thinned before the
    # integral, it gives the coarse record's difference and fails the same delay
    fine = np.logspace(2, 9, 7001)
    loop = two_pole(1e4, 5e3, 60e6, fine)
    coarse = loop_post.check_gain_phase(FREQUENCY, two_pole(1e4, 5e3, 60e6))
    assert loop_post.check_gain_phase(fine, loop) == pytest.approx(coarse, abs=0.3)
    s = 2j * np.pi * fine
    with pytest.raises(MeasurementError, match="not minimum-phase"):
        loop_post.check_gain_phase(fine, loop * np.exp(-s * 1e-6))


def resonant(frequency, quality):
    """A loop of 67 degrees whose resonance at 56.6 MHz lifts it back above 0 dB."""
    s = 2j * np.pi * frequency
    w = 2 * np.pi * 56.6e6
    return two_pole(3e3, 1e3, 60e6, frequency) * w ** 2 / (s ** 2 + s * w / quality + w ** 2)


def test_narrow_resonance_past_crossover_fails_on_a_fine_grid():
    # Q 100: 40 points a decade step over its encirclement, 1000 points a decade see it
    coarse = np.logspace(2, 9, 281)
    loop_post.check_nyquist(resonant(coarse, 100))
    fine = np.logspace(2, 9, 7001)
    with pytest.raises(MeasurementError, match="circles the origin"):
        loop_post.check_nyquist(resonant(fine, 100))


def test_margin_at_every_crossing():
    # Q 30 does not circle the origin, but the resonance crosses 0 dB twice
    # with little phase to spare; the first crossing alone reads 87 degrees
    fine = np.logspace(2, 9, 7001)
    loop = resonant(fine, 30)
    assert loop_post.phase_margin(fine, loop) == pytest.approx(87.05, abs=0.1)
    margins = loop_post.crossing_margins(fine, loop)
    assert len(margins) == 3
    assert margins[0] == pytest.approx(87.05, abs=0.1)
    assert min(margins) < 20
    plain = loop_post.crossing_margins(fine, two_pole(3e3, 1e3, 60e6, fine))
    assert plain == pytest.approx([exact_margin(3e3, 1e3, 60e6)[0]], abs=0.1)


def test_crossing_margin_either_way_round():
    # crossings 10 degrees short of -1 and 10 degrees past it both read 10
    # degrees; one near +1, 167 degrees away from -1, is far from it
    frequency = np.array([1e6, 2e6, 3e6, 4e6])
    for phase, expected in [(-170, 10), (-190, 10), (-347, 167), (13, 167), (-110, 70)]:
        gain = np.array([2.0, 2.0, 0.5, 0.5]) * np.exp(1j * np.radians(phase))
        assert loop_post.crossing_margins(frequency, gain) == pytest.approx([expected], abs=1e-6)
