import numpy as np
import pytest

import model_bench
import second_order
from waveforms import MeasurementError

W0 = 2 * np.pi * 420e3
Q = 0.75


def euler_staircase(times, edges, levels, w0, q, start_state, step=1e-11):
    """The same stage by small explicit steps, as an independent reference."""
    position, slope = start_state
    clock = edges[0]
    output = []
    for when in times:
        while clock < when - step / 2:
            level = levels[np.searchsorted(edges, clock, side="right") - 1]
            slope += step * (w0 ** 2 * (level - position) - w0 / q * slope)
            position += step * slope
            clock += step
        output.append(position)
    return np.array(output)


def test_staircase_response_against_small_steps():
    edges = np.arange(6) * 50e-9
    levels = np.array([0.0, 0.3, 0.8, 0.8, -0.2, 0.1])
    times = np.linspace(0, 400e-9, 9)
    exact = second_order.staircase_response(times, edges, levels, W0, Q, (0.05, 1e4))
    assert exact == pytest.approx(euler_staircase(times, edges, levels, W0, Q, (0.05, 1e4)), abs=2e-5)


@pytest.mark.parametrize("q", [0.3, 0.5, 2.0])
def test_held_response_settles_to_its_input(q):
    # 20 us of a constant input: the zero-state output reaches it at any damping
    output = second_order.held_response(1e-9, np.full(20000, 0.4), W0, q)
    assert output[0] == 0
    assert output[-1] == pytest.approx(0.4, abs=1e-6)


def test_held_fit_recovers_the_stage():
    generator = np.random.default_rng(4)
    step = 1e-9
    inputs = np.repeat(generator.choice([-0.4, 0.4], 60), 50)
    free = second_order.transition(step * np.arange(len(inputs)), W0, Q)
    output = 0.97 * (second_order.held_response(step, inputs, W0, Q) + 0.1 * free[0]) + 3e-3
    fit = second_order.fit_held(step, inputs, output)
    assert fit["w0"] == pytest.approx(W0, rel=1e-4)
    assert fit["q"] == pytest.approx(Q, rel=1e-4)
    assert fit["gain"] == pytest.approx(0.97, rel=1e-4)
    assert fit["offset"] == pytest.approx(3e-3, abs=1e-6)
    assert fit["start_state"][0] == pytest.approx(0.1, abs=1e-5)


def test_held_fit_without_a_step_fails():
    with pytest.raises(MeasurementError):
        second_order.fit_held(1e-9, np.zeros(100), np.zeros(100))


@pytest.mark.parametrize("q, gain", [(0.71, 0.99), (1.4, -1.02)])
def test_ac_fit_recovers_corner_q_and_signed_gain(q, gain):
    frequency = np.logspace(3, 6.5, 60)
    fit = second_order.fit_ac(frequency, second_order.response(frequency, W0, q, gain))
    assert fit["w0"] == pytest.approx(W0, rel=1e-6)
    assert fit["q"] == pytest.approx(q, rel=1e-6)
    assert fit["gain"] == pytest.approx(gain, rel=1e-6)


def test_stage_fit_ignores_a_far_pole():
    # the stage's own amplifier as a pole at 30 times the corner
    frequency = np.logspace(3, np.log10(20e6), 150)
    value = second_order.response(frequency, W0, 0.71, 1.0) / (1 + 1j * frequency / (30 * 420e3))
    fit = model_bench.stage_fit(frequency, value)
    assert fit["w0"] == pytest.approx(W0, rel=0.03)
    assert fit["q"] == pytest.approx(0.71, rel=0.05)


def test_stage_fit_of_a_flat_record_fails():
    frequency = np.logspace(3, 5, 40)
    with pytest.raises(MeasurementError, match="3 dB"):
        model_bench.stage_fit(frequency, second_order.response(frequency, 2 * np.pi * 10e6, 0.7, 1.0))
