# =============================================================================
# test_figures.py  Known answers of the bench figures
# =============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import figures, target

CASES = Path(__file__).resolve().parent / "cases"


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def two_pole_loop(freq, dc_gain, first_hz, second_hz):
    s = 1j * freq
    return dc_gain / ((1 + s / first_hz) * (1 + s / second_hz))


# -----------------------------------------------------------------------------
# read_wrdata
# -----------------------------------------------------------------------------

def test_read_transient_columns(tmp_path):
    path = write_lines(tmp_path / "tran.txt", [
        " time            vdiff           strobe         ",
        " 0.00000000e+00  1.00000000e-03  0.00000000e+00 ",
        " 5.00000000e-13 -2.50000000e-03  1.20000000e+00 ",
    ])
    data = figures.read_wrdata(path)
    assert list(data) == ["time", "vdiff", "strobe"]
    assert np.array_equal(data["time"], [0.0, 5e-13])
    assert np.array_equal(data["vdiff"], [1e-3, -2.5e-3])
    assert np.array_equal(data["strobe"], [0.0, 1.2])


def test_read_complex_columns(tmp_path):
    path = write_lines(tmp_path / "ac.txt", [
        " frequency       v(a)            v(a)            v(b)            v(b)           ",
        " 1.00000000e+06  3.00000000e+00 -4.00000000e+00  1.00000000e+00  0.00000000e+00 ",
        " 2.00000000e+06  1.00000000e+00  2.00000000e+00  0.00000000e+00 -1.00000000e+00 ",
    ])
    data = figures.read_wrdata(path)
    assert list(data) == ["frequency", "v(a)", "v(b)"]
    assert np.array_equal(data["v(a)"], [3 - 4j, 1 + 2j])
    assert np.array_equal(data["v(b)"], [1 + 0j, -1j])


@pytest.mark.parametrize("lines, message", [
    ([], "empty"),
    ([" time vdiff"], "no data"),
    ([" time vdiff", " 0.0 1.0", " 1e-12 2.0 3.0"], ":3:"),
    ([" time vdiff", " 0.0 1.0", " 1e-12 abc"], ":3:"),
    ([" time vdiff", " 0.0 nan"], ":2:"),
    ([" 0.0 1.0", " 1e-12 2.0"], ":1:"),
    ([" time vdiff", " 0.0 1.0", "", " 1e-12 2.0"], ":3:"),
])
def test_read_rejects_garbled_files(tmp_path, lines, message):
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match=message) as caught:
        figures.read_wrdata(path)
    assert "bad.txt" in str(caught.value)


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="missing.txt"):
        figures.read_wrdata(tmp_path / "missing.txt")


# -----------------------------------------------------------------------------
# Transimpedance
# -----------------------------------------------------------------------------

def shunt_impedance(freq):
    return 1.0 / (1.0 / 2000.0 + 2j * math.pi * freq * 0.5e-12)


def test_transimpedance_interpolates_in_log_frequency():
    freq = np.logspace(6, 9, 22)
    expected = 20 * math.log10(abs(shunt_impedance(10e6)))
    assert figures.transimpedance_db(freq, shunt_impedance(freq)) == pytest.approx(expected, abs=0.002)
    assert figures.transimpedance_db(freq, shunt_impedance(freq), i_source=2.0) == \
        pytest.approx(expected - 6.0206, abs=0.002)


def test_transimpedance_between_coarse_points():
    level = figures.transimpedance_db([1e6, 1e8], [1000.0, 100.0])
    assert level == pytest.approx(50.0, abs=1e-9)


@pytest.mark.parametrize("at_hz", [0.5e6, 2e9])
def test_transimpedance_rejects_frequency_outside_data(at_hz):
    freq = np.logspace(6, 9, 22)
    with pytest.raises(ValueError):
        figures.transimpedance_db(freq, shunt_impedance(freq), at_hz=at_hz)


def test_transimpedance_of_passive_network_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    deck = CASES / "passive_mixer_ac.cir"
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    data = figures.read_wrdata(tmp_path / "passive_mixer_ac.txt")
    measured = figures.transimpedance_db(data["frequency"], data["vdiff"])

    # 2 kohm across 0.5 pF (two 1 pF in series) gives 66.003 dBohm
    expected = 20 * math.log10(abs(shunt_impedance(10e6)))
    assert measured == pytest.approx(expected, abs=0.01)


# -----------------------------------------------------------------------------
# Bandwidth
# -----------------------------------------------------------------------------

def test_bandwidth_of_single_pole():
    freq = np.logspace(5, 10, 301)
    response = 1.0 / (1 + 1j * freq / 100e6)
    assert figures.bandwidth_hz(freq, response) == pytest.approx(100e6, rel=2e-3)
    assert figures.bandwidth_hz(freq, np.abs(response)) == pytest.approx(100e6, rel=2e-3)


@pytest.mark.parametrize("fc", [250e6, 500e6])
def test_bandwidth_of_target(fc):
    freq = np.logspace(6, 10, 401)
    assert figures.bandwidth_hz(freq, target.transfer(freq, fc)) == pytest.approx(fc, rel=2e-3)


def band_pass(freq):
    s = 1j * np.asarray(freq)
    return (s / 1e6) / (1 + s / 1e6) / (1 + s / 100e6)


def falling_crossing(function, level, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(function(middle)) > level:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("ref_hz", [10e6, None])
def test_bandwidth_from_reference_frequency(ref_hz):
    freq = np.logspace(5, 10, 501)
    reference = abs(band_pass(ref_hz if ref_hz else 1e5))
    expected = falling_crossing(band_pass, reference / math.sqrt(2), ref_hz or 20e6, 1e10)
    assert figures.bandwidth_hz(freq, band_pass(freq), ref_hz=ref_hz) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_between_coarse_points():
    magnitude = 10 ** (np.array([0.0, -1.0, -11.0]) / 20)
    expected = 10 ** (7 + (3.0103 - 1.0) / 10)
    assert figures.bandwidth_hz([1e6, 1e7, 1e8], magnitude) == pytest.approx(expected, rel=1e-9)


def test_bandwidth_fails_without_rolloff():
    freq = np.logspace(6, 8, 21)
    with pytest.raises(ValueError):
        figures.bandwidth_hz(freq, 1.0 / (1 + 1j * freq / 1e9))


# -----------------------------------------------------------------------------
# HD3
# -----------------------------------------------------------------------------

def distorted_sine(f0, third, cycles=8, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(5e-12, 40e-12, size=int(cycles / f0 / 20e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= cycles / f0]
    phase = 2 * math.pi * f0 * t
    v = 0.2 + 0.15 * np.sin(phase) + 0.01 * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase + 0.7)
    return t, v


@pytest.mark.parametrize("third, expected", [(1.5e-3, -40.0), (0.15e-3, -60.0)])
def test_hd3_known_level(third, expected):
    t, v = distorted_sine(50e6, third)
    assert figures.hd3_dbc(t, v, 50e6) == pytest.approx(expected, abs=0.05)


def test_hd3_uses_last_cycles_only():
    f0 = 50e6
    t, v = distorted_sine(f0, 0.15e-3)
    startup = t < 2 / f0
    v[startup] += 0.05 * np.sin(6 * math.pi * f0 * t[startup])
    assert figures.hd3_dbc(t, v, f0, cycles=4) == pytest.approx(-60.0, abs=0.05)


def test_hd3_fails_on_short_or_coarse_data():
    f0 = 50e6
    t, v = distorted_sine(f0, 1.5e-3, cycles=3)
    with pytest.raises(ValueError):
        figures.hd3_dbc(t, v, f0, cycles=4)

    t = np.linspace(0.0, 8 / f0, 80)
    with pytest.raises(ValueError):
        figures.hd3_dbc(t, np.sin(2 * math.pi * f0 * t), f0)


# -----------------------------------------------------------------------------
# Phase margin
# -----------------------------------------------------------------------------

def test_phase_margin_two_poles():
    freq = np.logspace(4, 10, 601)
    crossing = 100e6
    dc_gain = math.hypot(1, crossing / 1e6) * math.hypot(1, crossing / 100e6)
    expected = 180 - math.degrees(math.atan(crossing / 1e6) + math.atan(crossing / 100e6))
    loop = two_pole_loop(freq, dc_gain, 1e6, 100e6)
    assert figures.phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.1)


def test_phase_margin_negative_past_180():
    freq = np.logspace(5, 10, 501)
    pole = 10e6
    ratio = math.tan(math.radians(70))
    dc_gain = (1 + ratio**2) ** 1.5
    loop = dc_gain / (1 + 1j * freq / pole) ** 3
    assert figures.phase_margin_deg(freq, loop) == pytest.approx(-30.0, abs=0.2)


def test_phase_margin_fails_on_bad_loops():
    freq = np.logspace(4, 10, 601)
    loop = two_pole_loop(freq, 100.0, 1e6, 100e6)
    with pytest.raises(ValueError, match="sign"):
        figures.phase_margin_deg(freq, -loop)
    with pytest.raises(ValueError, match="below 1"):
        figures.phase_margin_deg(freq, loop / 1000)
    with pytest.raises(ValueError, match="never"):
        figures.phase_margin_deg(freq[:100], loop[:100])


# -----------------------------------------------------------------------------
# Worst-case pickers
# -----------------------------------------------------------------------------

def test_worst_margin_both_orders():
    assert figures.worst_margin({"tia": 62.0, "bq1": 55.5}) == ("bq1", 55.5)
    assert figures.worst_margin({"bq1": 55.5, "tia": 62.0}) == ("bq1", 55.5)
    assert figures.worst_margin({"cm": -3.0, "replica": 48.0}) == ("cm", -3.0)


def test_worst_excess_both_orders():
    assert figures.worst_excess({"typ": -52.0, "slow_cold": -44.5}) == ("slow_cold", -44.5)
    assert figures.worst_excess({"slow_cold": -44.5, "typ": -52.0}) == ("slow_cold", -44.5)


@pytest.mark.parametrize("values", [{}, {"tia": float("nan"), "bq1": 50.0}])
def test_pickers_reject_bad_input(values):
    with pytest.raises(ValueError):
        figures.worst_margin(values)
    with pytest.raises(ValueError):
        figures.worst_excess(values)


# -----------------------------------------------------------------------------
# Integrated noise
# -----------------------------------------------------------------------------

def test_noise_white_density():
    freq = np.logspace(5, 11, 61)
    density = np.full_like(freq, 10e-9)
    expected = 10e-9 * math.sqrt(10e9 - 1e6)
    assert figures.integrated_noise_vrms(freq, density) == pytest.approx(expected, rel=1e-9)


def test_noise_sloped_density_cut_inside_intervals():
    # A power density linear in f is integrated exactly by the trapezoid rule
    freq = np.geomspace(0.3e6, 30e9, 37)
    offset, slope = 4e-16, 1e-25
    density = np.sqrt(offset + slope * freq)
    area = offset * (10e9 - 1e6) + 0.5 * slope * (10e9**2 - 1e6**2)
    assert figures.integrated_noise_vrms(freq, density) == pytest.approx(math.sqrt(area), rel=1e-9)


@pytest.mark.parametrize("low, high", [(2e6, 20e9), (0.1e6, 5e9)])
def test_noise_fails_when_band_not_covered(low, high):
    freq = np.logspace(math.log10(low), math.log10(high), 41)
    with pytest.raises(ValueError):
        figures.integrated_noise_vrms(freq, np.full_like(freq, 1e-9))


def test_noise_accepts_sweep_end_rounded_in_print():
    freq = np.logspace(6, 10, 41)
    freq[-1] = 9.99999999e9
    density = np.full_like(freq, 10e-9)
    assert figures.integrated_noise_vrms(freq, density) == pytest.approx(10e-9 * math.sqrt(10e9 - 1e6), rel=1e-6)


# -----------------------------------------------------------------------------
# Pulse shape error
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pulse():
    t = np.arange(0.0, 10e-9, 1e-12)
    return t, target.impulse_response(t)


def test_shape_against_itself(pulse):
    t, v = pulse
    assert figures.shape_error_pct(t, v, t, v) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("delay, gain", [(0.3705e-9, 0.8), (-0.6123e-9, 1.7)])
def test_shape_ignores_delay_and_gain(pulse, delay, gain):
    t, v = pulse
    assert figures.shape_error_pct(t + delay, gain * v, t, v) < 0.01


def brute_force_shape_error(t, v, reference):
    peak = np.max(reference)
    extent = reference > 0.05 * peak
    best = math.inf
    for shift in np.arange(-300e-12, 300e-12, 0.25e-12):
        shifted = np.interp(t[extent] + shift, t, v)
        gain = np.dot(shifted, reference[extent]) / np.dot(shifted, shifted)
        best = min(best, np.sqrt(np.mean((gain * shifted - reference[extent]) ** 2)))
    return 100 * best / peak


@pytest.mark.parametrize("fc, expected", [(275e6, 4.349), (225e6, 4.656)])
def test_shape_of_filter_with_fc_off_by_ten_percent(pulse, fc, expected):
    t, v = pulse
    other = target.impulse_response(t, fc=fc)
    measured = figures.shape_error_pct(t, other, t, v)
    assert measured == pytest.approx(expected, abs=0.005)
    assert measured == pytest.approx(brute_force_shape_error(t, other, v), abs=0.01)


def test_shape_rejects_inverted_pulse(pulse):
    t, v = pulse
    with pytest.raises(ValueError, match="positive correlation"):
        figures.shape_error_pct(t, -v, t, v)


def test_shape_rejects_pulse_outside_search(pulse):
    t, v = pulse
    late = np.interp(t - 1.5e-9, t, v, left=0.0)
    with pytest.raises(ValueError, match="edge of the search"):
        figures.shape_error_pct(t, late, t, v)
    with pytest.raises(ValueError, match="cover"):
        figures.shape_error_pct(t[:1500], v[:1500], t, v)


# -----------------------------------------------------------------------------
# fundamental_peak and crosses_unity
# -----------------------------------------------------------------------------

def sine_with_third(amplitude, third, f0=50e6, cycles=6):
    t = np.linspace(0, cycles / f0, cycles * 400 + 1)
    return t, amplitude * np.sin(2 * np.pi * f0 * t) + third * np.sin(6 * np.pi * f0 * t)


def test_fundamental_peak_known_amplitude():
    t, v = sine_with_third(0.150, 0.003)
    assert figures.fundamental_peak(t, v, 50e6) == pytest.approx(0.150, rel=1e-3)


def test_fundamental_peak_tells_amplitudes_apart():
    t, v = sine_with_third(0.075, 0.0)
    assert figures.fundamental_peak(t, v, 50e6) == pytest.approx(0.075, rel=1e-3)
    assert figures.fundamental_peak(t, 2 * v, 50e6) == pytest.approx(0.150, rel=1e-3)


def test_fundamental_peak_rejects_short_transient():
    t, v = sine_with_third(0.150, 0.0, cycles=2)
    with pytest.raises(ValueError):
        figures.fundamental_peak(t, v, 50e6, cycles=4)


def test_crosses_unity_both_ways():
    freq = np.logspace(6, 10, 200)
    assert figures.crosses_unity(freq, two_pole_loop(freq, 10.0, 1e7, 1e9))
    assert not figures.crosses_unity(freq, two_pole_loop(freq, 0.93, 1e7, 1e9))


def test_crosses_unity_rejects_garbled_sweep():
    freq = np.logspace(6, 10, 200)
    with pytest.raises(ValueError):
        figures.crosses_unity(freq[::-1], two_pole_loop(freq, 10.0, 1e7, 1e9))


# -----------------------------------------------------------------------------
# Real pole fit and shape ratios
# -----------------------------------------------------------------------------

def test_real_pole_fit_recovers_pole_and_gain():
    freq = np.logspace(6, 9.5, 200)
    response = 1.25 / (1 + 1j * freq / 380e6)
    pole, gain = figures.fit_real_pole(freq, response, 1e9)
    assert pole == pytest.approx(380e6, rel=1e-6)
    assert gain == pytest.approx(1.25, rel=1e-6)


def test_real_pole_fit_refuses_a_magnitude_and_a_high_pass():
    freq = np.logspace(6, 9.5, 200)
    with pytest.raises(ValueError):
        figures.fit_real_pole(freq, np.abs(1 / (1 + 1j * freq / 380e6)), 1e9)
    with pytest.raises(ValueError):
        figures.fit_real_pole(freq, 1j * freq / 380e6 / (1 + 1j * freq / 380e6), 1e9)


def test_shape_ratios_of_the_target_and_of_a_wider_filter():
    freq = np.logspace(6, 9.8, 1200)
    ratios = figures.shape_ratios(freq, np.abs(target.transfer(freq)))
    assert ratios == pytest.approx((1.411, 1.991, 2.606), rel=2e-3)
    # a single real pole falls much more slowly than the Gaussian target
    single = figures.shape_ratios(freq, np.abs(1 / (1 + 1j * freq / 250e6)))
    assert single[0] == pytest.approx(np.sqrt(3), rel=1e-2)
    assert single[2] > 2 * ratios[2]


# -----------------------------------------------------------------------------
# Pole pair from the magnitude
# -----------------------------------------------------------------------------

def _pair(freq, f0, q):
    s = 1j * freq / f0
    return 1 / (s**2 + s / q + 1)


def test_magnitude_pair_fit_recovers_a_pair_and_ignores_excess_phase():
    freq = np.logspace(6, 9.3, 300)
    response = _pair(freq, 389.2e6, 0.60) * np.exp(-2j * np.pi * freq * 30e-12)
    f0, q = figures.fit_pair_magnitude(freq, response, 1e9)
    assert f0 == pytest.approx(389.2e6, rel=2e-3)
    assert q == pytest.approx(0.60, rel=2e-3)


def test_magnitude_pair_fit_tells_high_q_from_low_q():
    freq = np.logspace(6, 9.3, 300)
    low = figures.fit_pair_magnitude(freq, _pair(freq, 538e6, 0.47), 1.2e9)
    high = figures.fit_pair_magnitude(freq, _pair(freq, 538e6, 0.94), 1.2e9)
    assert low[1] == pytest.approx(0.47, rel=5e-3)
    assert high[1] == pytest.approx(0.94, rel=5e-3)


def test_magnitude_pair_fit_refuses_a_single_pole_and_a_short_band():
    freq = np.logspace(6, 9.3, 300)
    with pytest.raises(ValueError):
        figures.fit_pair_magnitude(freq, 1 / (1 + 1j * freq / 1e6), 1e9)
    with pytest.raises(ValueError):
        figures.fit_pair_magnitude(freq, _pair(freq, 389e6, 0.6), 1.1e6)


# ----------------------------------------------------------------------------
# Group delay
# ----------------------------------------------------------------------------

def test_group_delay_of_a_pure_delay_and_a_pole():
    freq = np.linspace(1e6, 1e9, 2001)
    delay = figures.group_delay_s(freq, np.exp(-2j * np.pi * freq * 1.5e-9))
    assert np.allclose(delay, 1.5e-9, rtol=1e-6)
    fp = 200e6
    delay = figures.group_delay_s(freq, 1 / (1 + 1j * freq / fp))
    expected = 1 / (2 * np.pi * fp) / (1 + (freq / fp) ** 2)
    assert np.allclose(delay[1:-1], expected[1:-1], rtol=1e-3)
    # a leading phase is a negative delay
    assert figures.group_delay_s(freq, np.exp(2j * np.pi * freq * 1e-9))[10] < 0


def test_group_delay_refuses_bad_input():
    with pytest.raises(ValueError):
        figures.group_delay_s([1e6, 2e6], [1, 1])
    with pytest.raises(ValueError):
        figures.group_delay_s([3e6, 2e6, 1e6], [1, 1, 1])
