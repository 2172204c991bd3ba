# ============================================================================
# test_model.py      channel model against known answers
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from model import channel as model
from model import params
from measure import target

CASES = Path(__file__).resolve().parent / "cases"
GM = 250e-6


def ideal():
    """Every parameter of a lossless, lag-free channel: cells with gm only,
    every node 100 fF, rppd large, no noise and no cubic terms."""
    p = dict.fromkeys(params.REQUIRED, 0.0)
    p.update(unit_gm=GM, unit_wc=1e30, drawn_gm=GM, drawn_wc=1e30,
             tia_rf=500.0, tia_gm=20e-3, tia_wc=1e30,
             inj_r=1e3, inj_c=1e-18, mix_r=1e12, gx_r=1e12, g1_r=1e12,
             mix_c=100e-15, temp_c=27.0)
    for key in ("arr_bq2_v1", "arr_bq2_v2", "arr_bq1_v1", "arr_bq1_v2", "arr_rpole"):
        p[key] = 100e-15 - (model.TOP_WIRE_F if key in ("arr_bq2_v2", "arr_bq1_v2") else 0)
    p["pex_t"] = 100e-15 - model.TOP_WIRE_F
    p["pex_x"] = 100e-15
    return p


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def test_real_pole_of_the_last_section():
    p = ideal()
    f_pole = 4 * GM / (2 * math.pi * 100e-15)
    h = model.section_response(p, "rpole", [1e3, f_pole])
    assert abs(h[0]) == pytest.approx(6 / 4, rel=1e-6)
    assert abs(h[1]) / abs(h[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-4)


def test_bq1_pair_of_known_q():
    # gfb g21 / (C1 C2) sets f0, and Q = sqrt(C1 C2 gfb g21) / (C2 gd)
    p = ideal()
    f0 = 4 * GM / (2 * math.pi * 100e-15)
    q = 4 / 6
    h = model.section_response(p, "bq1", [1e3, f0])
    assert abs(h[0]) == pytest.approx(1.0, rel=1e-6)
    assert abs(h[1]) / abs(h[0]) == pytest.approx(q, rel=1e-4)
    assert np.angle(h[1] / h[0], deg=True) == pytest.approx(-90, abs=0.01)


def test_closed_loop_polynomial_without_lag():
    # no lag, no X capacitance: the pair is wA sqrt(1 + kb) with kb = g2 g7/(GX g4)
    p = ideal()
    p["pex_x"] = 0.0
    p["gx_r"] = 1 / (8 * GM)
    poly, _ = model.bq2_loop(p, 0.0)
    f0, _ = model.dominant_pair(poly)
    kb = 8 * 4 / (8 * 4)
    c1 = 100e-15 + 0 * 0  # v1 holds its array alone
    assert f0 == pytest.approx(4 * GM / (2 * math.pi * c1) * math.sqrt(1 + kb), rel=0.02)


def test_lag_raises_the_plain_loop_q():
    p = ideal()
    _, rows = model.q_against_excess_phase(p, (1e9, 10))
    assert rows[0][2] == pytest.approx(rows[0][1], rel=1e-6)
    assert rows[1][2] > rows[0][2] * 1.02
    assert rows[1][1] > rows[0][1]


def test_cubic_of_known_hd3():
    # one cubic term at the output: HD3 = a3 A^2 / (4 a1) of its own node
    p = ideal()
    p["cm_a3"] = 1e-4
    amplitude = 0.150
    total, shares = model.hd3(p, f0=1e3, out_peak=amplitude)
    g_out = 4 * GM
    node_only = (p["cm_a3"] * amplitude ** 3 / 4) / (2 * g_out) * 2 / amplitude
    assert shares["rpole"] == pytest.approx(node_only, rel=0.01)
    double, _ = model.hd3(p, f0=1e3, out_peak=2 * amplitude)
    assert double / total == pytest.approx(4, rel=0.02)


def test_white_noise_through_a_known_bandwidth():
    # S at the output node of G + sC integrates to S / (2 G C) differential
    p = ideal()
    g, c = 4 * GM, 100e-15
    sources = [("o", None, 1e-23, "rpole")]
    vn, shares = model.integrated_noise(p, 1e3, 1e12, 40, sources=sources)
    assert vn ** 2 == pytest.approx(1e-23 / (2 * g * c), rel=0.01)
    assert shares["rpole"] == pytest.approx(1.0)


def test_thermal_noise_scales_with_temperature():
    p = ideal()
    p["gx_r"] = 1e3
    cold = model.noise_sources(p, 1j)[4][2]
    p["temp_c"] = 127.0
    hot = model.noise_sources(p, 1j)[4][2]
    assert hot / cold == pytest.approx(400.15 / 300.15)


def test_dynamic_range_is_peak_over_rms_noise():
    p = ideal()
    p["unit_noise"] = 1e-23
    vn, _ = model.integrated_noise(p)
    assert model.dynamic_range_db(p) == pytest.approx(20 * math.log10(0.150 / vn))
    assert model.dynamic_range_db(p, 0.300) == pytest.approx(model.dynamic_range_db(p) + 6.0206)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    p = ideal()
    p["pex_x_v1"] = -1e-15
    params.write(tmp_path / "p.txt", p)
    assert params.read(tmp_path / "p.txt") == pytest.approx(p)


def test_garbled_parameter_file_fails():
    with pytest.raises(ValueError, match="cannot parse"):
        params.read(CASES / "model_params_garbled.txt")


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("unit_gm", "unit_gn", 1), "unknown"),
    (lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("g1_r")), "missing g1_r"),
    (lambda t: t + "unit_go = 1e-5\n", "twice"),
    (lambda t: t.replace("= 27", "= nan", 1), "not finite"),
    (lambda t: t.replace("= 27", "= 27x", 1), "not a number"),
])
def test_broken_parameter_file_fails(tmp_path, change, message):
    params.write(tmp_path / "p.txt", ideal())
    path = tmp_path / "q.txt"
    path.write_text(change((tmp_path / "p.txt").read_text()))
    with pytest.raises(ValueError, match=message):
        params.read(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        params.read(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Bench fits
# ----------------------------------------------------------------------------

def test_excess_pole_recovered():
    freq = np.logspace(7, 9.3, 24)
    wc = 2 * math.pi * 20e9
    response = GM / (1 + 2j * math.pi * freq / wc)
    assert bench.excess_pole(freq, response, GM) == pytest.approx(wc, rel=0.01)


def test_leading_phase_fails():
    freq = np.logspace(7, 9.3, 24)
    response = GM * (1 + 2j * math.pi * freq / (2 * math.pi * 20e9))
    with pytest.raises(ValueError, match="lagging"):
        bench.excess_pole(freq, response, GM)


def test_odd_fit_keeps_the_sign():
    x = np.linspace(-0.2, 0.2, 81)
    for a3 in (-7e-5, 7e-5):
        a1, fitted = bench.odd_fit(x, GM * x + a3 * x ** 3)
        assert a1 == pytest.approx(GM, rel=1e-6)
        assert fitted == pytest.approx(a3, rel=1e-6)


def test_port_admittance_sign_and_scale():
    # a block that takes 250 uS into its p pin: the sources see it leaving
    data = {"i(vxp)": np.array([-0.5 * GM]), "i(vxn)": np.array([0.5 * GM])}
    assert bench.port_y(data, "x")[0] == pytest.approx(GM)


def test_white_density_is_one_side(tmp_path):
    path = tmp_path / "n.txt"
    rows = [" frequency onoise_spectrum"]
    rows += [f" {f:.6e} {2e-12:.6e}" for f in np.logspace(7, 9, 21)]
    path.write_text("\n".join(rows) + "\n")
    assert bench.white_density(path) == pytest.approx((2e-12) ** 2 / 2)
    with pytest.raises(ValueError):
        bench.white_density(tmp_path / "none.txt")


def test_bq2_wiring_per_side():
    p = bench.bq2_wiring(CASES / "model_bq2_pex.spice")
    assert p["pex_x"] == pytest.approx((20e-15 + 22e-15) / 2 + 2 * 3e-15)
    assert p["pex_t"] == pytest.approx(4e-15 / 2)
    assert p["pex_v1_x"] == pytest.approx((1e-15 + 1e-15 - 2e-15) / 2)
    assert p["pex_v2"] == pytest.approx(0.0)


def test_unreadable_capacitor_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt dg_bq2 a b\ncl0 xp vss 2ff\n.ends\n")
    with pytest.raises(ValueError, match="cannot read"):
        bench.bq2_wiring(path)


def test_error_is_a_magnitude_in_both_orders():
    assert bench.bandwidth_error_pct(260e6, 250e6) == pytest.approx(4.0)
    assert bench.bandwidth_error_pct(250e6, 260e6) == pytest.approx(100 * 10 / 260)


# ----------------------------------------------------------------------------
# Test pulse
# ----------------------------------------------------------------------------

def test_peak_timing_of_a_known_pulse():
    # t exp(-t/tau) peaks at tau and crosses half its peak at 0.23196 tau
    tau = 300e-12
    t = np.arange(0, 5e-9, 1e-12)
    t_half, t_peak, peak = target.peak_timing(t, t / tau * np.exp(1 - t / tau))
    assert t_peak == pytest.approx(tau, rel=1e-3)
    assert t_half == pytest.approx(0.23196 * tau, rel=1e-3)
    assert peak == pytest.approx(1.0, rel=1e-4)


def test_peak_timing_refuses_a_pulse_without_a_leading_edge():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        target.peak_timing(t, np.exp(-t / 100e-12))


def test_test_pulse_carries_the_injected_charge():
    # the output's area is the DC transimpedance times the charge V C
    p = ideal()
    p["inj_c"] = 0.8e-12
    p["inj_r"] = 1.2e3
    t, v = model.test_pulse(p, v_inj=0.30, span=40e-9, step=5e-12)
    area = np.sum(v) * (t[1] - t[0])
    rt = abs(model.transimpedance(p, [1e3])[0])
    assert area == pytest.approx(rt * 0.30 * 0.8e-12, rel=1e-3)
    assert v.max() > -v.min()
