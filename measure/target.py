# =============================================================================
# target.py  Ideal fifth-order target of the channel filter
# =============================================================================

import math

import numpy as np

# -----------------------------------------------------------------------------
# Sections, normalised to -3 dB at 1 rad/s
# -----------------------------------------------------------------------------

BQ2_FREQUENCY    = 2.153
BQ2_Q            = 0.94
BQ1_FREQUENCY    = 1.557
BQ1_Q            = 0.60
RPOLE_FREQUENCY  = 1.335
FC_NOMINAL       = 250e6


def transfer(f_hz, fc=FC_NOMINAL):
    s = 1j * np.asarray(f_hz, dtype=float) / fc
    bq2 = 1.0 / (s**2 / BQ2_FREQUENCY**2 + s / (BQ2_FREQUENCY * BQ2_Q) + 1.0)
    bq1 = 1.0 / (s**2 / BQ1_FREQUENCY**2 + s / (BQ1_FREQUENCY * BQ1_Q) + 1.0)
    rpole = 1.0 / (1.0 + s / RPOLE_FREQUENCY)
    return bq2 * bq1 * rpole


# -----------------------------------------------------------------------------
# State space in normalised time (wc t)
# -----------------------------------------------------------------------------

def _biquad(frequency, q):
    a = np.array([[0.0, 1.0], [-frequency**2, -frequency / q]])
    b = np.array([0.0, frequency**2])
    c = np.array([1.0, 0.0])
    return a, b, c


def _real_pole(frequency):
    return np.array([[-frequency]]), np.array([frequency]), np.array([1.0])


def _cascade(sections):
    order = sum(len(b) for _, b, _ in sections)
    a_total = np.zeros((order, order))
    b_total = np.zeros(order)
    c_previous = None
    start = 0
    for a, b, c in sections:
        n = len(b)
        block = slice(start, start + n)
        a_total[block, block] = a
        if c_previous is None:
            b_total[block] = b
        else:
            a_total[block, c_previous[0]] = np.outer(b, c_previous[1])
        c_previous = (block, c)
        start += n
    c_total = np.zeros(order)
    c_total[c_previous[0]] = c_previous[1]
    return a_total, b_total, c_total


def state_space(fc=FC_NOMINAL, extra_poles_s=()):
    """(A, B, C) of the target in time normalised to 2 pi fc, with D = 0."""
    if not fc > 0:
        raise ValueError(f"fc must be positive, got {fc}")
    wc = 2 * math.pi * fc
    sections = [_biquad(BQ2_FREQUENCY, BQ2_Q),
                _biquad(BQ1_FREQUENCY, BQ1_Q),
                _real_pole(RPOLE_FREQUENCY)]
    for tau in extra_poles_s:
        if not tau > 0:
            raise ValueError(f"extra pole time constant must be positive, got {tau}")
        sections.append(_real_pole(1.0 / (tau * wc)))
    return _cascade(sections)


def matrix_exponential(matrix):
    matrix = np.asarray(matrix, dtype=float)
    identity = np.eye(len(matrix))
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0 else 0
    scaled = matrix / 2.0**squarings

    # Taylor series to order 20 is below one ulp for a norm of 0.25
    total = identity.copy()
    term = identity.copy()
    for k in range(1, 21):
        term = term @ scaled / k
        total = total + term

    for _ in range(squarings):
        total = total @ total
    return total


def _uniform_step(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise ValueError("time grid must be a 1-D array of at least 2 points")
    steps = np.diff(t)
    step = (t[-1] - t[0]) / (len(t) - 1)
    if not step > 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise ValueError("time grid must be uniform and increasing")
    return step


# -----------------------------------------------------------------------------
# Time response
# -----------------------------------------------------------------------------

def response(t, u, fc=FC_NOMINAL, extra_poles_s=()):
    """Output for an input linear between samples, with the state at rest at t[0]."""
    step = _uniform_step(t)
    u = np.asarray(u, dtype=float)
    if u.shape != np.shape(t):
        raise ValueError("input and time grid differ in length")
    if not np.all(np.isfinite(u)):
        raise ValueError("input holds NaN or inf")

    a, b, c = state_space(fc, extra_poles_s)
    n = len(b)
    h = 2 * math.pi * fc * step

    # Augmented exponential gives the hold terms for level and slope
    augmented = np.zeros((n + 2, n + 2))
    augmented[:n, :n] = a * h
    augmented[:n, n] = b * h
    augmented[n, n + 1] = 1.0
    full = matrix_exponential(augmented)
    transition = full[:n, :n]
    level_gain = full[:n, n]
    slope_gain = full[:n, n + 1]

    drive = (np.outer(u[:-1], level_gain)
             + np.outer(u[1:] - u[:-1], slope_gain))
    output = np.zeros(len(u))
    state = np.zeros(n)
    for k in range(len(u) - 1):
        state = transition @ state + drive[k]
        output[k + 1] = c @ state
    return output


def impulse_response(t, fc=FC_NOMINAL, extra_poles_s=()):
    """Exact samples of the impulse response (1/s) at t - t[0]."""
    step = _uniform_step(t)
    a, b, c = state_space(fc, extra_poles_s)
    wc = 2 * math.pi * fc
    transition = matrix_exponential(a * wc * step)
    output = np.empty(len(t))
    state = b * wc
    for k in range(len(t)):
        output[k] = c @ state
        state = transition @ state
    return output


# -----------------------------------------------------------------------------
# Nominal test-pulse peak time
# -----------------------------------------------------------------------------

def peak_timing(t, y):
    """Half-maximum crossing, peak time and peak of a positive pulse on a
    uniform grid, the peak by a parabola through the largest sample and
    its neighbours."""
    index = int(np.argmax(y))
    if index == 0 or index == len(y) - 1:
        raise ValueError("pulse peak lies at the edge of the computed span")
    before, at, after = y[index - 1], y[index], y[index + 1]
    curvature = before - 2 * at + after
    offset = 0.5 * (before - after) / curvature if curvature < 0 else 0.0
    step = t[1] - t[0]
    t_peak = t[index] + offset * step
    peak = at - 0.25 * (before - after) * offset

    half = 0.5 * peak
    below = np.nonzero(y[:index + 1] < half)[0]
    if len(below) == 0:
        raise ValueError("no half-maximum crossing before the peak")
    k = below[-1]
    t_half = t[k] + (half - y[k]) / (y[k + 1] - y[k]) * step
    return t_half, t_peak, peak


def nominal_peak_time(tau_inj, fc=FC_NOMINAL):
    """Half-maximum to peak time of the target's response to exp(-t/tau_inj)."""
    if not tau_inj > 0:
        raise ValueError(f"injector time constant must be positive, got {tau_inj}")

    # The response to exp(-t/tau) is tau times the impulse response of the
    # target with an extra pole at 1/tau, which is sampled exactly.
    span = 4.0 / fc + 6.0 * tau_inj
    t = np.linspace(0.0, span, 40001)
    y = impulse_response(t, fc, extra_poles_s=(tau_inj,))
    t_half, t_peak, _ = peak_timing(t, y)
    return t_peak - t_half
