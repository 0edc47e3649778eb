"""The reconstruction stage as a second-order low-pass: its response in time and frequency, and fits of it."""

import numpy as np

from waveforms import MeasurementError

# corner search in the time fit: a grid over 10 kHz to 20 MHz and Q from 0.2 to 5,
# then Levenberg-Marquardt steps, bounded by count
CORNER_RANGE = (1e4, 2e7)
Q_RANGE = (0.2, 5.0)
COARSE_POINTS = (30, 15)
MARQUARDT_STEPS = 60


def response(frequency, w0, q, gain):
    """H(j 2 pi f) = gain w0^2 / (w0^2 - w^2 + j w w0 / Q)."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return gain * w0 ** 2 / (w0 ** 2 - omega ** 2 + 1j * omega * w0 / q)


def transition(tau, w0, q):
    """The state-transition matrix exp(A tau) of y'' + (w0 / Q) y' + w0^2 y = w0^2 u, for each tau.

    The state is (y, y'). Returns the four entries, each shaped like tau.
    """
    tau = np.asarray(tau, dtype=float)
    sigma = -w0 / (2 * q)
    mu = np.sqrt(complex(sigma ** 2 - w0 ** 2))
    # written with the two roots, both with a negative real part, so that an
    # overdamped stage does not overflow over a long record
    fast, slow = np.exp((sigma - mu) * tau), np.exp((sigma + mu) * tau)
    cosine = ((fast + slow) / 2).real
    # sinh(mu tau) / mu, with its limit tau at critical damping
    if abs(mu) * np.max(np.abs(tau), initial=0.0) < 1e-9:
        sine = np.exp(sigma * tau) * tau
    else:
        sine = ((slow - fast) / (2 * mu)).real
    return cosine - sigma * sine, sine, -w0 ** 2 * sine, cosine + sigma * sine


def staircase_response(times, edges, levels, w0, q, start_state=(0.0, 0.0)):
    """Output at the given times of the unity-gain stage driven by a staircase.

    The input is levels[i] from edges[i] to edges[i + 1] (the last level holds on),
    and the stage's state (y, y') at edges[0] is start_state. Every time must lie
    at or after edges[0]. The solution is exact on each constant stretch.
    """
    times = np.asarray(times, dtype=float)
    edges = np.asarray(edges, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if len(edges) != len(levels) or len(edges) == 0:
        raise MeasurementError("one level is needed for each edge")
    if np.any(times < edges[0]):
        raise MeasurementError("an instant lies before the staircase starts")
    output = np.empty_like(times)
    position, slope = start_state
    for index, edge in enumerate(edges):
        stop = edges[index + 1] if index + 1 < len(edges) else np.inf
        inside = (times >= edge) & (times < stop)
        level = levels[index]
        if np.any(inside):
            a, b, _, _ = transition(times[inside] - edge, w0, q)
            output[inside] = level + a * (position - level) + b * slope
        if np.isfinite(stop):
            a, b, c, d = transition(stop - edge, w0, q)
            position, slope = level + a * (position - level) + b * slope, c * (position - level) + d * slope
    return output


def _linear_fit(step, inputs, output, w0, q):
    design = _basis(step, inputs, w0, q)
    solution, *_ = np.linalg.lstsq(design, output, rcond=None)
    return solution


def held_response(step, inputs, w0, q):
    """Zero-state output of the unity-gain stage to inputs[k] held from k step to (k + 1) step, at k step."""
    inputs = np.asarray(inputs, dtype=float)
    count = len(inputs)
    a, b, _, d = transition(step, w0, q)
    # exact hold-input matrix: A^-1 (exp(A step) - I) B with B = (0, w0^2)
    forcing = np.array([-(w0 / q) * b - (d - 1), w0 ** 2 * b])
    powers = transition(step * np.arange(count), w0, q)
    impulse = powers[0] * forcing[0] + powers[1] * forcing[1]
    size = 1 << int(np.ceil(np.log2(2 * count)))
    convolved = np.fft.irfft(np.fft.rfft(inputs, size) * np.fft.rfft(impulse, size), size)
    output = np.zeros(count)
    output[1:] = convolved[:count - 1]
    return output


def _basis(step, inputs, w0, q):
    """Columns of the output that are linear in gain, offset and start state: forced, constant, two free."""
    forced = held_response(step, inputs, w0, q)
    a, b, _, _ = transition(step * np.arange(len(inputs)), w0, q)
    # the start slope is scaled by w0 so that the columns are of one size
    return np.column_stack([forced, np.ones_like(forced), a, b * w0])


def fit_held(step, inputs, output):
    """w0, Q, gain, offset and start state of the stage from its input and output on a uniform grid.

    inputs[k] is the input held over the k-th step and output[k] the output at its
    start. The stage is taken as gain H(s) u + offset, H of unity gain at DC. For each
    trial w0 and Q the gain, offset and start state are a linear least-squares fit, and
    the search over w0 and Q starts from the best point of a coarse logarithmic grid.
    """
    inputs = np.asarray(inputs, dtype=float)
    output = np.asarray(output, dtype=float)
    if inputs.shape != output.shape or len(inputs) < 20:
        raise MeasurementError("the fit needs at least 20 samples of the stage's input and output")
    if np.ptp(inputs) <= 0:
        raise MeasurementError("the stage's input has no step to fit the stage to")

    def residual(point):
        w0, q = 2 * np.pi * np.exp(point[0]), np.exp(point[1])
        design = _basis(step, inputs, w0, q)
        solution, *_ = np.linalg.lstsq(design, output, rcond=None)
        return output - design @ solution

    # coarse grid for the start, then Levenberg-Marquardt on log fc and log Q
    low, high = np.log([CORNER_RANGE[0], Q_RANGE[0]]), np.log([CORNER_RANGE[1], Q_RANGE[1]])
    corners = np.linspace(low[0], high[0], COARSE_POINTS[0])
    qs = np.linspace(low[1], high[1], COARSE_POINTS[1])
    point = np.array(min(((np.sum(residual((c, q)) ** 2), c, q) for c in corners for q in qs))[1:])
    present = residual(point)
    damping = 1e-3
    for _ in range(MARQUARDT_STEPS):
        jacobian = np.column_stack([(residual(point + nudge) - present) / 1e-6 for nudge in np.eye(2) * 1e-6])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ present
        trial = point - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
        trial = np.clip(trial, low, high)
        candidate = residual(trial)
        if np.sum(candidate ** 2) < np.sum(present ** 2):
            moved = np.max(np.abs(trial - point))
            point, present, damping = trial, candidate, damping / 10
            if moved < 1e-9:
                break
        else:
            damping *= 10
            if damping > 1e10:
                break

    w0, q = 2 * np.pi * np.exp(point[0]), float(np.exp(point[1]))
    if not (CORNER_RANGE[0] * 1.01 < w0 / (2 * np.pi) < CORNER_RANGE[1] / 1.01 and
            Q_RANGE[0] * 1.01 < q < Q_RANGE[1] / 1.01):
        raise MeasurementError(f"the stage's fit ends at the edge of its range (fc {w0 / 2e3 / np.pi:.4g} kHz, Q {q:.3g})")
    gain, offset, position, slope = _linear_fit(step, inputs, output, w0, q)
    if gain == 0:
        raise MeasurementError("the stage's fitted gain is zero")
    return {"w0": float(w0), "q": q, "gain": float(gain), "offset": float(offset),
            "start_state": (float(position / gain), float(slope * w0 / gain))}


def fit_ac(frequency, value):
    """w0, Q and DC gain of a second-order low-pass from its complex response.

    H (w0^2 - w^2 + j w w0 / Q) = g w0^2 is linear in w0^2, w0 / Q and g w0^2,
    so the fit is one least-squares solve over the real and imaginary parts.
    """
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value, dtype=complex)
    if frequency.shape != value.shape or len(frequency) < 4:
        raise MeasurementError("the AC fit needs at least four points")
    if not np.all(np.isfinite(value)) or np.any(value == 0):
        raise MeasurementError("the AC response holds a zero or a non-finite point")
    omega = 2 * np.pi * frequency
    # rows weighted so that points far above the corner count as much as those below it
    scale = 1 / (np.abs(value) * (omega ** 2 + np.max(omega) ** 2 / 100))
    columns = np.column_stack([value, 1j * omega * value, -np.ones_like(value)]) * scale[:, None]
    target = value * omega ** 2 * scale
    design = np.vstack([columns.real, columns.imag])
    solution, *_ = np.linalg.lstsq(design, np.concatenate([target.real, target.imag]), rcond=None)
    square, damping, forcing = solution
    if square <= 0 or damping <= 0:
        raise MeasurementError("the AC response is not that of a stable second-order low-pass")
    w0 = float(np.sqrt(square))
    return {"w0": w0, "q": float(w0 / damping), "gain": float(forcing / square)}
