# =============================================================================
# test_loops.py  Double-injection loop gain against known loops
# =============================================================================

import shutil
import subprocess

import numpy as np
import pytest

from measure import figures, loops

FREQ = np.logspace(6, 10, 161)


def two_node_loop(gm, za, zb, swapped=False):
    """Both runs of a probe between node a (driven by -gm vb) and node b.

    The network is v = Z i with Z = [[za, -gm za zb], [0, zb]]. Returns the
    return-side voltage of the voltage run and the probe current of the
    current run, as ngspice would print them, for a 1 V probe and 1 A
    injection. swapped puts the probe's positive terminal on a instead."""
    z11, z12, z21, z22 = za, -gm * za * zb, 0 * za, zb
    if swapped:
        z11, z12, z21, z22 = z22, z21, z12, z11
    total = z11 - z12 - z21 + z22
    i_forward_v = 1 / total
    v_return = (z12 - z11) * i_forward_v
    i_forward_i = (z11 - z21) / total
    return v_return, -i_forward_i


def impedances(r, c):
    return r / (1 + 2j * np.pi * FREQ * r * c)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_unilateral_loop_equals_gm_times_parallel_impedance():
    za, zb = impedances(1e3, 1e-12), impedances(2e3, 0.5e-12)
    v_return, i_probe = two_node_loop(10e-3, za, zb)
    exact = 10e-3 * za * zb / (za + zb)
    assert np.allclose(loops.loop_gain(v_return, 1.0, i_probe, 1.0), exact, rtol=1e-9)


def test_swapped_probe_gives_a_different_loop():
    za, zb = impedances(1e3, 1e-12), impedances(2e3, 0.5e-12)
    v_return, i_probe = two_node_loop(10e-3, za, zb, swapped=True)
    exact = 10e-3 * za * zb / (za + zb)
    measured = loops.loop_gain(v_return, 1.0, i_probe, 1.0)
    assert np.allclose(measured, -exact / (1 + 2 * exact), rtol=1e-9)
    assert abs(measured[0] - exact[0]) > 1


def test_scaled_injection_gives_the_same_loop():
    za, zb = impedances(1e3, 1e-12), impedances(2e3, 0.5e-12)
    v_return, i_probe = two_node_loop(10e-3, za, zb)
    half = loops.loop_gain(0.5 * v_return, 0.5, 0.5 * i_probe, 0.5)
    assert np.allclose(half, loops.loop_gain(v_return, 1.0, i_probe, 1.0), rtol=1e-12)


def test_single_pole_margin_and_peak():
    za, zb = impedances(1e3, 1e-12), impedances(2e3, 0.5e-12)
    v_return, i_probe = two_node_loop(10e-3, za, zb)
    margin, peak = loops.summary(FREQ, loops.loop_gain(v_return, 1.0, i_probe, 1.0))
    dc = 10e-3 * 2e3 / 3
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(dc**2 - 1))), abs=0.2)
    assert peak == pytest.approx(20 * np.log10(dc), abs=0.01)


def test_loop_below_unity_has_no_margin_and_prints_its_peak():
    za, zb = impedances(1e3, 1e-12), impedances(2e3, 0.5e-12)
    v_return, i_probe = two_node_loop(0.75e-3, za, zb)
    margin, peak = loops.summary(FREQ, loops.loop_gain(v_return, 1.0, i_probe, 1.0))
    assert margin is None
    assert peak == pytest.approx(20 * np.log10(0.75e-3 * 2e3 / 3), abs=0.01)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_runs_of_different_length_fail():
    with pytest.raises(ValueError):
        loops.loop_gain(np.ones(5), 1.0, np.ones(4), 1.0)


def test_nan_in_a_run_fails():
    v_return = np.ones(5, dtype=complex)
    v_return[2] = np.nan
    with pytest.raises(ValueError):
        loops.loop_gain(v_return, 1.0, np.ones(5), 1.0)


def test_probe_outside_any_loop_fails():
    with pytest.raises(ValueError):
        loops.loop_gain(-np.ones(5), 1.0, np.ones(5), 1.0)


# -----------------------------------------------------------------------------
# ngspice's own signs
# -----------------------------------------------------------------------------

DECK = """* double injection on a two-node loop
ra a 0 1k
ca a 0 1p
rb b 0 2k
cb b 0 0.5p
g1 a 0 b 0 10m
vprobe b a dc 0 ac {volts}
iinj 0 a dc 0 ac {amps}
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 10g
wrdata run.txt v(a) i(vprobe)
.endc
.end
"""


def test_ngspice_probe_signs(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    runs = {}
    for name, volts, amps in (("voltage", 1, 0), ("current", 0, 1)):
        (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
        (tmp_path / f"{name}.sp").write_text(DECK.format(volts=volts, amps=amps))
        subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, check=True,
                       capture_output=True)
        runs[name] = figures.read_wrdata((tmp_path / "run.txt").rename(tmp_path / f"{name}.txt"))
    freq = np.real(runs["voltage"]["frequency"])
    gain = loops.loop_gain(runs["voltage"]["v(a)"], 1.0, runs["current"]["i(vprobe)"], 1.0)
    za = 1e3 / (1 + 2j * np.pi * freq * 1e3 * 1e-12)
    zb = 2e3 / (1 + 2j * np.pi * freq * 2e3 * 0.5e-12)
    assert np.allclose(gain, 10e-3 * za * zb / (za + zb), rtol=1e-5)
