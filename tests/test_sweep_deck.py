# =============================================================================
# test_sweep_deck.py  Step check and start solution of the test-mode sweep
# =============================================================================

import numpy as np
import pytest

from benches import channel, spice

STROBE_AT = (20e-9, 36e-9)      # s, two strobe rises
HIGH      = 1.2                 # V


def capture(step_in_window, step_elsewhere=400e-12, stop=60e-9):
    """Time points with the given step from 1 ns ahead of each strobe rise to
    the end of its window and the other step elsewhere, and a strobe that
    rises at STROBE_AT and falls 8 ns later."""
    window = channel.WINDOW_NS * 1e-9
    edges = [0.0]
    for rise in STROBE_AT:
        edges += [rise - 1e-9, rise + window]
    edges.append(stop)
    pieces = [np.arange(a, b, step_in_window if k % 2 else step_elsewhere)
              for k, (a, b) in enumerate(zip(edges[:-1], edges[1:]))]
    t = np.concatenate(pieces)
    strobe = np.where(np.any([(t >= rise) & (t < rise + 8e-9) for rise in STROBE_AT], axis=0), HIGH, 0.0)
    return t, strobe


# -----------------------------------------------------------------------------
# Window steps
# -----------------------------------------------------------------------------
def test_short_steps_pass():
    t, strobe = capture(60e-12)
    channel.check_window_steps(t, strobe, "sweep")


def test_long_step_in_window_fails():
    t, strobe = capture(100e-12)
    with pytest.raises(spice.SimulationError, match="100 ps step"):
        channel.check_window_steps(t, strobe, "sweep")


def test_one_long_step_in_the_second_window_fails():
    t, strobe = capture(60e-12)
    rise = STROBE_AT[1]
    keep = ~((t > rise + 1e-9) & (t < rise + 1.2e-9))
    with pytest.raises(spice.SimulationError, match="240 ps step after the strobe at 3[56]"):
        channel.check_window_steps(t[keep], strobe[keep], "sweep")


def test_long_step_outside_window_passes():
    t, strobe = capture(60e-12, step_elsewhere=2e-9)
    channel.check_window_steps(t, strobe, "sweep")


# -----------------------------------------------------------------------------
# Start solution from the log
# -----------------------------------------------------------------------------
LOG = """Circuit: test-mode sweep

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
clk_s                                      0.6
xdut.xbq2.v1p                         0.452031
xdut.vf                                1.05812
vclk#branch                                  0
xdut.xrep.n#branch                           0

Reference value :  0.00000e+00
"""


def test_start_solution_keeps_the_channel_nodes():
    nodeset = channel.initial_solution(LOG)
    assert nodeset.splitlines() == [".nodeset", "+ v(xdut.xbq2.v1p)=0.452031", "+ v(xdut.vf)=1.05812"]


def test_start_solution_missing_fails():
    with pytest.raises(spice.SimulationError, match="no initial"):
        channel.initial_solution("Circuit: test-mode sweep\n")


def test_start_solution_garbled_head_fails():
    with pytest.raises(spice.SimulationError, match="unexpected head"):
        channel.initial_solution(LOG.replace("Node  ", "Net   "))


def test_start_solution_without_channel_nodes_fails():
    with pytest.raises(spice.SimulationError, match="no node voltages"):
        channel.initial_solution(LOG.replace("xdut.", "xtop."))


def test_start_solution_garbled_value_fails():
    with pytest.raises(ValueError):
        channel.initial_solution(LOG.replace("0.452031", "0.45x"))


# -----------------------------------------------------------------------------
# Supply and temperature of a sweep
# -----------------------------------------------------------------------------
def conditions(deck):
    """The last .temp and the last vdd of a deck, which are the ones
    ngspice uses."""
    temps = [line.split()[1] for line in deck.splitlines() if line.startswith(".temp ")]
    vdds = [word.split("=")[1] for line in deck.splitlines() if line.startswith(".param ")
            for word in line.split() if word.startswith("vdd=")]
    return float(temps[-1]), float(vdds[-1])


def test_trim_sweep_runs_at_27_c_and_1v2(tmp_path, monkeypatch):
    monkeypatch.setenv("DG_RUNS", str(tmp_path))
    ctx = channel.Context("sweep", "slow_cold")
    assert conditions(channel.sequencer_deck(ctx, 4)) == (27.0, 1.2)


def test_corner_sweep_runs_at_the_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("DG_RUNS", str(tmp_path))
    for corner, expected in (("slow_cold", (-20.0, 1.14)), ("fast_cold", (-20.0, 1.26)),
                             ("slow_hot", (85.0, 1.14))):
        ctx = channel.Context("sweep", corner)
        deck = channel.sequencer_deck(ctx, 4, conditions=ctx.corner_params())
        assert conditions(deck) == expected


def test_only_typ_sweeps_at_the_trim_conditions(tmp_path, monkeypatch):
    monkeypatch.setenv("DG_RUNS", str(tmp_path))
    assert channel.at_trim_conditions(channel.Context("sweep", "typ"))
    assert channel.at_trim_conditions(channel.Context("sweep", "sf_typ"))
    for corner in ("slow_cold", "slow_hot", "fast_cold", "sf_cold_lv", "ss_wcs_hot_hv"):
        assert not channel.at_trim_conditions(channel.Context("sweep", corner))
