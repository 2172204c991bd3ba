# =============================================================================
# biquad.py  Pole pair behind excess phase, and BQ2's targets
# =============================================================================

import math

import numpy as np

from measure import figures

BQ2_F0_HZ      = 538.2e6
BQ2_Q          = 0.94
NOMINAL_CODE   = 7
LSB_FRACTION   = 0.0433   # of the code-7 node capacitance
FIT_ITERATIONS = 8
BAND_REACH     = 2        # poles beyond this many times f_max are spare
CANCEL_TOLERANCE = 0.05   # relative distance of a pole from a zero that cancels it


# -----------------------------------------------------------------------------
# Pole pair fit
# -----------------------------------------------------------------------------

def fit_pair(freq, response, f_max, poles=4, zeros=1):
    """f0, Q and DC gain of the dominant pole pair of a complex response.

    The response up to f_max is fitted as N(s)/D(s), with `poles` poles and
    `zeros` zeros, by Sanathanan-Koerner iteration on the relative error.
    The extra poles and the zero take up the cells' excess phase and
    feedforward, which a plain second-order fit would fold into f0 and Q.
    The pair is the lowest complex pole that the data hold, and every pole
    in the band must be stable."""
    freq, response = figures._sweep(freq, response)
    if not np.iscomplexobj(response):
        raise ValueError("the pole pair fit needs a complex response")
    if poles < 2 or zeros < 0 or zeros >= poles:
        raise ValueError(f"need at least 2 poles and fewer zeros than poles, "
                         f"got {poles} and {zeros}")
    band = freq <= f_max
    unknowns = poles + zeros + 1
    if np.count_nonzero(band) < 2 * unknowns:
        raise ValueError(f"fewer than {2 * unknowns} points below {f_max:g} Hz")
    if np.any(response[band] == 0):
        raise ValueError("the response is zero at some frequency")

    # frequency in units of f_max keeps the columns comparable
    scale = 2 * math.pi * f_max
    s = 1j * 2 * math.pi * freq[band] / scale
    h = response[band]
    columns = [h * s ** k for k in range(1, poles + 1)] + [-s ** k for k in range(zeros + 1)]
    basis = np.array(columns).T
    weight = 1 / np.abs(h)
    for _ in range(FIT_ITERATIONS):
        rows = basis * weight[:, None]
        rhs = -h * weight
        solution, *_ = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                       np.concatenate([rhs.real, rhs.imag]), rcond=None)
        denominator = np.concatenate([[1.0], solution[:poles]])
        weight = 1 / np.abs(np.polyval(denominator[::-1], s) * h)
    numerator = solution[poles:]

    # A pole that a zero cancels, or one far above the band, is a spare
    # degree of freedom of the fit, not a pole of the response.
    roots = np.roots(denominator[::-1]) * scale
    cancelling = np.roots(numerator[::-1]) * scale if zeros else np.array([])
    active = [p for p in roots
              if abs(p) < BAND_REACH * scale
              and not any(abs(p - z) < CANCEL_TOLERANCE * abs(p) for z in cancelling)]
    if not active:
        raise ValueError("the fit leaves no pole inside the band")
    if any(p.real >= 0 for p in active):
        raise ValueError("the fit holds an unstable pole, so the response is no stable pole pair")
    # a real pole or a doublet below the pair is allowed; a pair is not optional
    complex_poles = [p for p in active if abs(p.imag) > 1e-6 * abs(p)]
    if not complex_poles:
        raise ValueError("the poles in the band are real, so the response is no pole pair")
    lowest = min(complex_poles, key=abs)
    w0 = abs(lowest)
    return w0 / (2 * math.pi), w0 / (-2 * lowest.real), float(numerator[0])


# -----------------------------------------------------------------------------
# Targets and errors
# -----------------------------------------------------------------------------

def code_fraction(code):
    """Node capacitance at a trim code over its value at the nominal code."""
    if int(code) != code or not 0 <= code <= 15:
        raise ValueError(f"trim code must be a whole number from 0 to 15, got {code}")
    return 1 + LSB_FRACTION * (code - NOMINAL_CODE)


def f0_target_hz(code, scale=1.0):
    """BQ2's f0 at a code, times the corner's common scale of the filter."""
    if not (math.isfinite(scale) and scale > 0):
        raise ValueError(f"scale must be positive, got {scale}")
    return BQ2_F0_HZ * code_fraction(NOMINAL_CODE) / code_fraction(code) * scale


def worst_error_pct(measured, targets):
    """(name, percent) of the largest relative error of measured against
    targets, two dicts with the same names."""
    if set(measured) != set(targets):
        raise ValueError(f"measured {sorted(measured)} and targets {sorted(targets)} differ")
    errors = {}
    for name, value in figures._checked(dict(measured)).items():
        target = targets[name]
        if not (math.isfinite(target) and target != 0):
            raise ValueError(f"target of {name} is {target}")
        errors[name] = 100 * abs(value / target - 1)
    return figures.worst_excess(errors)
