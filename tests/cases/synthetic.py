"""Waveforms with known answers, written in the wrdata layout that the decks use."""

import numpy as np

PERIOD = 50e-9
UNITS = np.array([16, 79, 156, 156, 79, 16], dtype=float)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def clocked(bits, weights, low, release_cycle=2.0, tau=2e-9, vdd=1.2, offsets=None, step=0.1e-9):
    """Clock, data, reset and output of an ideal FIR that settles with time constant tau.

    bits[i] is applied to tap 0 at the falling edge i, which lies at (i + 0.5) periods.
    offsets[i], when given, is added to the output level after edge i.
    """
    bits = np.asarray(bits, dtype=int)
    count = len(bits)
    time = np.arange(0, (count + 0.5) * PERIOD, step)

    phase = (time / PERIOD) % 1.0
    clock = np.where(phase < 0.5, vdd, 0.0)
    edges = (np.arange(count) + 0.5) * PERIOD

    # data changes 0.3 ns after each rising edge, as the register does
    index = np.clip(np.floor((time - 0.3e-9) / PERIOD).astype(int), 0, count - 1)
    data = vdd * bits[index]
    reset = np.where(time < release_cycle * PERIOD, 0.0, vdd)

    levels = []
    for i in range(count):
        window = [bits[i - k] if i - k >= 0 else 0 for k in range(6)]
        level = low + np.dot(weights, window)
        if offsets is not None:
            level += offsets[i]
        levels.append(level)
    levels = np.array(levels)

    vout = np.full_like(time, low)
    current = low
    for i, edge in enumerate(edges):
        after = time >= edge
        target = levels[i]
        vout[after] = target + (current - target) * np.exp(-(time[after] - edge) / tau)
        current = target + (current - target) * np.exp(-PERIOD / tau)
    return {"time": time, "vout": vout, "clock": clock, "data": data, "reset": reset}


def calibrate_bits(valid_from=64, count=90, seed=3):
    """A random stream, then zeros, one lone one and zeros to the end, as the calibrate deck sends."""
    generator = np.random.default_rng(seed)
    bits = list(generator.integers(0, 2, size=72))
    bits += [0] * 8 + [1] + [0] * (count - 81)
    return np.array(bits[:count])


def write_points(path, rows, scale="v(vdd)"):
    """Rows as a deck appends them with wrdata after each operating point: a header before every row."""
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join([scale] + list(row)) + "\n")
            handle.write(" ".join(f"{value:.9e}" for value in [1.2] + list(row.values())) + "\n")


def low_pass(time, value, w0, q, gain=1.0, offset=0.0, changes=()):
    """value through gain w0^2 / (s^2 + s w0 / Q + w0^2) plus offset, at rest at its first value.

    The input is held between samples. changes lists (time, w0, q, gain) from which
    the stage takes other values, to stand for a stage that is not what was fitted.
    """
    def discrete(w0, q, gain, step):
        matrix = np.array([[0.0, 1.0], [-w0 ** 2, -w0 / q]])
        roots, vectors = np.linalg.eig(matrix)
        transition = (vectors @ np.diag(np.exp(roots * step)) @ np.linalg.inv(vectors)).real
        forcing = np.linalg.solve(matrix, (transition - np.eye(2)) @ np.array([0.0, gain * w0 ** 2]))
        return transition, forcing

    step = time[1] - time[0]
    if np.ptp(np.diff(time)) > 1e-6 * step:
        raise ValueError("low_pass needs a uniform time step")
    stage = discrete(w0, q, gain, step)
    pending = sorted(changes)
    state = np.array([gain * value[0], 0.0])
    output = np.empty_like(value)
    for index, sample in enumerate(value):
        while pending and time[index] >= pending[0][0]:
            stage = discrete(*pending.pop(0)[1:], step)
        output[index] = state[0] + offset
        state = stage[0] @ state + stage[1] * sample
    return output
