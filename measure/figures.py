# =============================================================================
# figures.py  Bench figures from ngspice output
# =============================================================================

import math
from pathlib import Path

import numpy as np

EDGE_TOLERANCE = 1e-6     # relative, for sweep ends printed to 9 digits
SHIFT_LIMIT    = 1e-9     # s, shape fit
SHIFT_COARSE   = 10e-12   # s
SHIFT_FINE     = 1e-12    # s
EXTENT_LEVEL   = 0.05     # of the target peak
SHAPE_POINTS   = 2001


# -----------------------------------------------------------------------------
# Reading wrdata files
# -----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A name that appears in two neighbouring columns is a complex vector
    (real, imaginary) and is returned as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0].split()
    if not header:
        raise ValueError(f"{path}:1: no column names")
    for name in header:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path}:1: header holds a number ({name}), "
                         "wr_vecnames was not set")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} columns "
                             f"where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: NaN or inf in data")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: header but no data")
    table = np.array(rows)

    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise ValueError(f"{path}:1: column '{name}' is repeated")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


# -----------------------------------------------------------------------------
# Input checks and interpolation
# -----------------------------------------------------------------------------

def _sweep(freq, *values):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 2:
        raise ValueError("need at least two frequency points")
    if not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    arrays = []
    for value in values:
        value = np.asarray(value)
        if value.shape != freq.shape:
            raise ValueError("data and frequency differ in length")
        if not np.all(np.isfinite(value)):
            raise ValueError("data hold NaN or inf")
        arrays.append(value)
    return (freq, *arrays)


def _inside(x, lo, hi, what):
    """Clip lo and hi onto the data when they miss it only by print rounding."""
    if lo < x[0]:
        if lo < x[0] * (1 - EDGE_TOLERANCE):
            raise ValueError(f"{what} {lo:g} lies below the data ({x[0]:g})")
        lo = x[0]
    if hi > x[-1]:
        if hi > x[-1] * (1 + EDGE_TOLERANCE):
            raise ValueError(f"{what} {hi:g} lies above the data ({x[-1]:g})")
        hi = x[-1]
    return lo, hi


def _decibels(magnitude):
    magnitude = np.abs(magnitude)
    if np.any(magnitude <= 0):
        raise ValueError("magnitude must be non-zero for a dB figure")
    return 20 * np.log10(magnitude)


def _cubic(x_new, x, y):
    """Four-point Lagrange interpolation on a non-uniform grid."""
    x_new = np.asarray(x_new, dtype=float)
    first = np.clip(np.searchsorted(x, x_new) - 2, 0, len(x) - 4)
    nodes = first[:, None] + np.arange(4)
    xs = x[nodes]
    ys = y[nodes]
    result = np.zeros(len(x_new))
    for j in range(4):
        weight = np.ones(len(x_new))
        for m in range(4):
            if m != j:
                weight *= (x_new - xs[:, m]) / (xs[:, j] - xs[:, m])
        result += weight * ys[:, j]
    return result


def _time_series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise ValueError("time and signal must be 1-D and of one length (4 points or more)")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("time or signal holds NaN or inf")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time must increase")
    return t, v


# -----------------------------------------------------------------------------
# Frequency-domain figures
# -----------------------------------------------------------------------------

def transimpedance_db(freq, v_diff, i_source=1.0, at_hz=10e6):
    freq, v_diff = _sweep(freq, v_diff)
    if not (np.isfinite(i_source) and abs(i_source) > 0):
        raise ValueError(f"source current must be finite and non-zero, got {i_source}")
    at_hz, _ = _inside(freq, at_hz, at_hz, "transimpedance frequency")
    level = _decibels(np.asarray(v_diff) / i_source)
    return float(np.interp(math.log10(at_hz), np.log10(freq), level))


def bandwidth_hz(freq, mag, ref_hz=None, drop_db=3.0103):
    freq, mag = _sweep(freq, mag)
    log_freq = np.log10(freq)
    level = _decibels(mag)
    if ref_hz is None:
        ref_hz = freq[0]
    ref_hz, _ = _inside(freq, ref_hz, ref_hz, "reference frequency")
    threshold = np.interp(math.log10(ref_hz), log_freq, level) - drop_db

    start = int(np.searchsorted(freq, ref_hz, side="right"))
    below = np.nonzero(level[start:] < threshold)[0]
    if len(below) == 0:
        raise ValueError(f"magnitude never falls {drop_db} dB below its value at {ref_hz:g} Hz")
    k = start + below[0]
    fraction = (level[k - 1] - threshold) / (level[k - 1] - level[k])
    return float(10 ** (log_freq[k - 1] + fraction * (log_freq[k] - log_freq[k - 1])))


def phase_margin_deg(freq, loop_gain):
    """Phase margin for a closed loop A/(1+L), at the first unity crossing."""
    freq, loop_gain = _sweep(freq, loop_gain)
    level = _decibels(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise ValueError(f"loop gain has phase {phase[0]:.1f} deg at the lowest "
                         "frequency, so either its sign is not that of negative feedback "
                         "or the sweep starts too high")
    if level[0] < 0:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(level < 0)[0]
    if len(below) == 0:
        raise ValueError("loop gain never falls to 1")
    k = below[0]
    log_freq = np.log10(freq)
    fraction = level[k - 1] / (level[k - 1] - level[k])
    crossing = log_freq[k - 1] + fraction * (log_freq[k] - log_freq[k - 1])
    return float(180 + np.interp(crossing, log_freq, phase))


def crosses_unity(freq, loop_gain):
    """Whether the loop gain reaches 1 anywhere in the sweep. A loop whose
    gain stays below 1 cannot oscillate and has no phase margin."""
    freq, loop_gain = _sweep(freq, loop_gain)
    return bool(np.max(np.abs(loop_gain)) >= 1)


def group_delay_s(freq, response):
    """-d(phase)/d(omega) of a complex response, at each frequency."""
    freq, response = np.asarray(freq, dtype=float), np.asarray(response)
    if freq.ndim != 1 or freq.shape != response.shape or len(freq) < 3:
        raise ValueError("group delay needs one response value at each of 3 or more frequencies")
    if not np.all(np.diff(freq) > 0):
        raise ValueError("frequencies must increase")
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * math.pi * freq)


def integrated_noise_vrms(freq, density_v_per_rthz, f_lo=1e6, f_hi=10e9):
    freq, density = _sweep(freq, density_v_per_rthz)
    if not f_hi > f_lo:
        raise ValueError("noise band is empty")
    f_lo, f_hi = _inside(freq, f_lo, f_hi, "noise band edge")
    power = np.abs(density) ** 2

    # Band edges interpolated linearly in f, matching the trapezoid rule
    inner = (freq > f_lo) & (freq < f_hi)
    grid = np.concatenate(([f_lo], freq[inner], [f_hi]))
    values = np.concatenate(([np.interp(f_lo, freq, power)],
                             power[inner],
                             [np.interp(f_hi, freq, power)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(math.sqrt(area))


# -----------------------------------------------------------------------------
# Time-domain figures
# -----------------------------------------------------------------------------

def _last_cycles(t, v, f0, cycles, points_per_cycle):
    """The last whole cycles of a transient on a uniform grid."""
    t, v = _time_series(t, v)
    if not f0 > 0 or int(cycles) != cycles or cycles < 1:
        raise ValueError("f0 must be positive and cycles a whole number of at least 1")
    cycles = int(cycles)
    period = 1.0 / f0
    start = t[-1] - cycles * period
    if start < t[0]:
        raise ValueError(f"transient of {t[-1] - t[0]:g} s is shorter than {cycles} periods")

    # Steps longer than an eighth of the H3 period would alias the cubic fit
    window = (t >= start) & (t <= t[-1])
    longest = np.max(np.diff(t[max(np.argmax(window) - 1, 0):]))
    if longest > period / 24:
        raise ValueError(f"time step of {longest:g} s is too coarse for HD3 at {f0:g} Hz")

    count = cycles * points_per_cycle
    grid = start + np.arange(count) * (cycles * period / count)
    return grid - start, _cubic(grid, t, v)


def hd3_dbc(t, v, f0, cycles=4, points_per_cycle=512):
    """HD3 over the last whole cycles of a transient, in dB below the fundamental."""
    grid, samples = _last_cycles(t, v, f0, cycles, points_per_cycle)
    first = np.sum(samples * np.exp(-2j * math.pi * f0 * grid))
    third = np.sum(samples * np.exp(-6j * math.pi * f0 * grid))
    if abs(first) == 0:
        raise ValueError("no fundamental in the signal")
    if abs(third) == 0:
        return -math.inf
    return float(20 * math.log10(abs(third) / abs(first)))


def fundamental_peak(t, v, f0, cycles=4, points_per_cycle=512):
    """Peak amplitude of the fundamental over the last whole cycles."""
    grid, samples = _last_cycles(t, v, f0, cycles, points_per_cycle)
    return float(2 * abs(np.mean(samples * np.exp(-2j * math.pi * f0 * grid))))


def _extent(t, v, level):
    peak = np.max(v)
    if not peak > 0:
        raise ValueError("target pulse has no positive peak")
    above = np.nonzero(v > level * peak)[0]
    first, last = above[0], above[-1]
    if first == 0 or last == len(v) - 1:
        raise ValueError("target pulse does not fall below "
                         f"{100 * level:g} % of its peak at both ends")
    threshold = level * peak
    t_start = np.interp(threshold, [v[first - 1], v[first]], [t[first - 1], t[first]])
    t_end = np.interp(threshold, [v[last + 1], v[last]], [t[last + 1], t[last]])
    return t_start, t_end, peak


def _shape_fit(grid, reference, t, v, shift):
    shifted = _cubic(grid + shift, t, v)
    energy = np.dot(shifted, shifted)
    gain = max(np.dot(shifted, reference), 0.0) / energy if energy > 0 else 0.0
    residual = gain * shifted - reference
    return np.sqrt(np.mean(residual**2)), gain


def shape_error_pct(t, v, t_target, v_target):
    """Rms shape error after the best gain and shift, in % of the target peak.

    The gain is held non-negative, so an inverted pulse either fails or
    reports a large error, never a small one.
    """
    t, v = _time_series(t, v)
    t_target, v_target = _time_series(t_target, v_target)
    t_start, t_end, peak = _extent(t_target, v_target, EXTENT_LEVEL)
    grid = np.linspace(t_start, t_end, SHAPE_POINTS)
    reference = _cubic(grid, t_target, v_target)

    lowest = max(-SHIFT_LIMIT, t[0] - t_start)
    highest = min(SHIFT_LIMIT, t[-1] - t_end)
    if lowest > highest:
        raise ValueError("pulse data do not cover the target extent within 1 ns of shift")

    def error(shift):
        return _shape_fit(grid, reference, t, v, shift)[0] ** 2

    # Coarse search, then 1 ps steps, then a parabola through the best three
    shifts = SHIFT_COARSE * np.arange(math.ceil(lowest / SHIFT_COARSE),
                                      math.floor(highest / SHIFT_COARSE) + 1)
    if len(shifts) == 0:
        shifts = np.array([0.5 * (lowest + highest)])
    best = shifts[np.argmin([error(shift) for shift in shifts])]
    shifts = np.clip(best + SHIFT_FINE * np.arange(-10, 11), lowest, highest)
    errors = np.array([error(shift) for shift in shifts])
    k = int(np.argmin(errors))
    best = shifts[k]
    if 0 < k < len(shifts) - 1:
        curvature = errors[k - 1] - 2 * errors[k] + errors[k + 1]
        if curvature > 0:
            candidate = best + 0.5 * SHIFT_FINE * (errors[k - 1] - errors[k + 1]) / curvature
            if error(candidate) < errors[k]:
                best = candidate

    rms, gain = _shape_fit(grid, reference, t, v, best)
    if gain <= 0:
        raise ValueError("pulse has no positive correlation with the target at any shift")
    if best - lowest < SHIFT_FINE or highest - best < SHIFT_FINE:
        raise ValueError(f"best shift {best * 1e12:.0f} ps lies at the edge of the "
                         "search, so the pulse and target are not aligned within 1 ns")
    return float(100 * rms / peak)


# -----------------------------------------------------------------------------
# Pole fits and shape ratios
# -----------------------------------------------------------------------------

def fit_real_pole(freq, response, f_max):
    """Pole frequency and DC gain of K/(1 + s/wp) fitted to a complex
    response up to f_max. 1/H is 1/K + s/(K wp), so the fit is linear."""
    freq, response = _sweep(freq, response)
    if not np.iscomplexobj(response):
        raise ValueError("the pole fit needs a complex response")
    band = freq <= f_max
    if np.count_nonzero(band) < 3:
        raise ValueError(f"fewer than 3 points below {f_max:g} Hz")
    inverse = 1 / response[band]
    omega = 2 * np.pi * freq[band]
    c = float(np.mean(inverse.real))
    b = float(np.sum(inverse.imag * omega) / np.sum(omega ** 2))
    if b <= 0 or c <= 0:
        raise ValueError("the response is not a low-pass real pole")
    return c / b / (2 * np.pi), 1 / c


def fit_pair_magnitude(freq, response, f_max):
    """f0 and Q of the ideal pole pair whose magnitude, normalised to DC,
    best matches the response's up to f_max, in dB. The cells' excess phase
    moves a complex fit's f0 and Q but hardly the magnitude, which is what
    the filter's shape is held to."""
    freq, response = _sweep(freq, response)
    band = freq <= f_max
    if np.count_nonzero(band) < 10:
        raise ValueError(f"fewer than 10 points below {f_max:g} Hz")
    level = _decibels(response[band]) - _decibels(response[:1])[0]
    x = freq[band]

    def error(f0, q):
        u = x / f0
        model = -10 * np.log10((1 - u**2) ** 2 + (u / q) ** 2)
        return float(np.sqrt(np.mean((model - level) ** 2)))

    # coarse grid, then halving steps around the best point
    f0_grid = np.geomspace(f_max / 20, f_max, 121)
    q_grid = np.geomspace(0.3, 5, 121)
    _, f0, q = min((error(f, g), f, g) for f in f0_grid for g in q_grid)
    step_f, step_q = f0_grid[1] / f0_grid[0], q_grid[1] / q_grid[0]
    for _ in range(40):
        step_f, step_q = np.sqrt(step_f), np.sqrt(step_q)
        _, f0, q = min((error(f0 * a, q * b), f0 * a, q * b)
                       for a in (1 / step_f, 1, step_f) for b in (1 / step_q, 1, step_q))
    if f0 in (f0_grid[0], f0_grid[-1]) or not 0.3 < q < 5:
        raise ValueError("the magnitude is no pole pair inside the band")
    return float(f0), float(q)


def shape_ratios(freq, mag):
    """The -6, -12 and -20 dB frequencies over the -3 dB frequency."""
    f3 = bandwidth_hz(freq, mag)
    return tuple(bandwidth_hz(freq, mag, drop_db=drop) / f3 for drop in (6.0, 12.0, 20.0))


# -----------------------------------------------------------------------------
# Worst-case pickers
# -----------------------------------------------------------------------------

def _checked(values):
    if not values:
        raise ValueError("no values to compare")
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"value of {name} is {value}")
    return values


def worst_margin(values):
    """(name, value) of the smallest margin."""
    name = min(_checked(values), key=values.get)
    return name, values[name]


def worst_excess(values):
    """(name, value) of the largest figure, for figures where more is worse."""
    name = max(_checked(values), key=values.get)
    return name, values[name]
