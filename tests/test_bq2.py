# =============================================================================
# test_bq2.py  Pole pair fit and BQ2 targets against known answers
# =============================================================================

import math

import numpy as np
import pytest

from benches import bq2_q
from measure import biquad

F0 = 538.2e6
FREQ = np.logspace(7, math.log10(3e9), 121)


def pair(f0, q, gain=1.0, extra_poles=(), zero=None):
    """gain w0^2/(s^2 + s w0/Q + w0^2), times real poles and one zero, each
    given as a multiple of f0 (a negative zero lies in the right half plane)."""
    s = 2j * np.pi * FREQ
    w0 = 2 * np.pi * f0
    h = gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)
    for ratio in extra_poles:
        h = h / (1 + s / (ratio * w0))
    if zero is not None:
        h = h * (1 + s / (zero * w0))
    return h


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_plain_pair_is_exact():
    f0, q, gain = biquad.fit_pair(FREQ, pair(F0, 0.94), 2 * F0)
    assert f0 == pytest.approx(F0, rel=1e-6)
    assert q == pytest.approx(0.94, rel=1e-6)
    assert gain == pytest.approx(1.0, rel=1e-6)


def test_pair_behind_cell_poles_and_feedforward():
    # three cells at 13 f0, a summing node at 8 f0, a right-half-plane zero
    h = pair(F0, 0.94, extra_poles=(13, 13, 13, 8), zero=-6)
    f0, q, gain = biquad.fit_pair(FREQ, h, 2 * F0)
    assert f0 == pytest.approx(F0, rel=0.005)
    assert q == pytest.approx(0.94, rel=0.005)
    assert gain == pytest.approx(1.0, rel=0.005)


def test_doublet_below_the_pair_is_not_taken_for_it():
    s = 2j * np.pi * FREQ
    doublet = (1 + s / (2 * np.pi * 0.74 * F0)) / (1 + s / (2 * np.pi * 0.78 * F0))
    f0, q, _ = biquad.fit_pair(FREQ, pair(F0, 0.94, extra_poles=(8,)) * doublet, 2 * F0)
    assert f0 == pytest.approx(F0, rel=0.005)
    assert q == pytest.approx(0.94, rel=0.005)


@pytest.mark.parametrize("f0, q", [(F0 / 2, 0.94), (2 * F0, 0.94), (F0, 0.60), (F0, 1.88)])
def test_half_and_double_values_are_told_apart(f0, q):
    fitted_f0, fitted_q, _ = biquad.fit_pair(FREQ, pair(f0, q, extra_poles=(13, 8)), 2 * f0)
    assert fitted_f0 == pytest.approx(f0, rel=0.01)
    assert fitted_q == pytest.approx(q, rel=0.01)


def test_inverted_pair_keeps_its_sign():
    _, q, gain = biquad.fit_pair(FREQ, pair(F0, 0.94, gain=-1.0), 2 * F0)
    assert gain == pytest.approx(-1.0, rel=1e-6)
    assert q == pytest.approx(0.94, rel=1e-6)


# -----------------------------------------------------------------------------
# Responses that are no stable pair, and bad input
# -----------------------------------------------------------------------------

def test_real_poles_are_no_pair():
    s = 2j * np.pi * FREQ
    h = 1 / ((1 + s / (2 * np.pi * 200e6)) * (1 + s / (2 * np.pi * 900e6)))
    with pytest.raises(ValueError, match="real"):
        biquad.fit_pair(FREQ, h, 2 * F0)


def test_overdamped_pair_is_no_pair():
    # Q 0.47, half the target, has two real poles
    with pytest.raises(ValueError, match="real"):
        biquad.fit_pair(FREQ, pair(F0, 0.47, extra_poles=(13, 8)), 2 * F0)


def test_growing_pair_fails():
    s = 2j * np.pi * FREQ
    w0 = 2 * np.pi * F0
    h = w0 ** 2 / (s ** 2 - s * w0 / 0.94 + w0 ** 2)
    with pytest.raises(ValueError, match="unstable"):
        biquad.fit_pair(FREQ, h, 2 * F0)


def test_real_valued_response_fails():
    with pytest.raises(ValueError, match="complex"):
        biquad.fit_pair(FREQ, np.abs(pair(F0, 0.94)), 2 * F0)


def test_nan_in_response_fails():
    h = pair(F0, 0.94)
    h[10] = np.nan
    with pytest.raises(ValueError):
        biquad.fit_pair(FREQ, h, 2 * F0)


def test_band_with_too_few_points_fails():
    with pytest.raises(ValueError, match="fewer than"):
        biquad.fit_pair(FREQ, pair(F0, 0.94), 15e6)


def test_more_zeros_than_poles_fails():
    with pytest.raises(ValueError):
        biquad.fit_pair(FREQ, pair(F0, 0.94), 2 * F0, poles=2, zeros=2)


# -----------------------------------------------------------------------------
# Targets
# -----------------------------------------------------------------------------

def test_code_fractions_of_the_array():
    assert biquad.code_fraction(0) == pytest.approx(0.697, rel=1e-3)
    assert biquad.code_fraction(7) == pytest.approx(1.0)
    assert biquad.code_fraction(15) == pytest.approx(1.346, rel=1e-3)


@pytest.mark.parametrize("code", [-1, 16, 3.5])
def test_code_outside_the_array_fails(code):
    with pytest.raises(ValueError):
        biquad.code_fraction(code)


def test_f0_targets_fall_with_the_code_and_follow_rc():
    assert biquad.f0_target_hz(7) == pytest.approx(538.2e6)
    assert biquad.f0_target_hz(0) == pytest.approx(538.2e6 / 0.697, rel=1e-3)
    assert biquad.f0_target_hz(15) == pytest.approx(538.2e6 / 1.346, rel=1e-3)
    # a corner with twice the R C product at typ runs at twice the frequency
    assert biquad.f0_target_hz(7, 2.0) == pytest.approx(2 * 538.2e6)


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan])
def test_bad_scale_fails(ratio):
    with pytest.raises(ValueError):
        biquad.f0_target_hz(7, ratio)


def test_worst_error_in_both_orders():
    targets = {"code0": 1.0, "code15": 1.0}
    assert biquad.worst_error_pct({"code0": 0.96, "code15": 1.02}, targets) == \
        ("code0", pytest.approx(4.0))
    assert biquad.worst_error_pct({"code0": 1.02, "code15": 0.96}, targets) == \
        ("code15", pytest.approx(4.0))


def test_error_is_relative_to_each_target():
    name, pct = biquad.worst_error_pct({"a": 1.1, "b": 2.1}, {"a": 1.0, "b": 2.0})
    assert (name, pct) == ("a", pytest.approx(10.0))


def test_error_with_missing_or_bad_values_fails():
    with pytest.raises(ValueError):
        biquad.worst_error_pct({"code0": 1.0}, {"code0": 1.0, "code7": 1.0})
    with pytest.raises(ValueError):
        biquad.worst_error_pct({"code0": math.nan}, {"code0": 1.0})
    with pytest.raises(ValueError):
        biquad.worst_error_pct({"code0": 1.0}, {"code0": 0.0})


# -----------------------------------------------------------------------------
# Q against excess phase
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, kwargs", bq2_q.STRUCTURES)
@pytest.mark.parametrize("scale", [0.697, 1.0, 1.346])
def test_ideal_cells_keep_the_nominal_pair(name, kwargs, scale):
    f0, q = bq2_q.pole_pair(scale, 1e15, **{**kwargs, "x_pole": None})
    assert q == pytest.approx(bq2_q.Q, rel=1e-4)
    assert f0 == pytest.approx(bq2_q.F0 / scale, rel=1e-4)


def test_plain_loop_follows_the_small_phase_rule():
    # two integrators, each with excess phase w0/wp: 1/Q falls by 2 w0/wp
    _, q = bq2_q.pole_pair(1.0, 50 * bq2_q.F0, kb=0.0)
    assert q == pytest.approx(1 / (1 / bq2_q.Q - 2 / 50), rel=0.005)
