# =============================================================================
# test_loop.py  BQ2's loop breaks on a network of known loop gains
# =============================================================================

import shutil
import subprocess
import types

import numpy as np
import pytest

from benches import loop, spice

# Linear stand-in for BQ2: inverting cells as controlled sources, crossed
# where the circuit crosses its wires
G3 = G4 = 1e-3
G2 = 2.5e-3
G7 = 1e-3
GX, CX = 6.7e-3, 238e-15
G1, C1, C2 = 1.1e-3, 272e-15, 405e-15
CF = 44e-15     # gates of the feedback cells, on each f net

NETWORK = f"""* linear closed-loop biquad
gg7p xp 0 f7p 0 {G7}
gg7n xn 0 f7n 0 {G7}
rxp xp 0 {1 / GX}
rxn xn 0 {1 / GX}
cxp xp 0 {CX}
cxn xn 0 {CX}
gg2p v1p 0 xn 0 {G2}
gg2n v1n 0 xp 0 {G2}
gg4p v1p 0 f4p 0 {G4}
gg4n v1n 0 f4n 0 {G4}
r1p v1p 0 {1 / G1}
r1n v1n 0 {1 / G1}
c1p v1p 0 {C1}
c1n v1n 0 {C1}
gg3p b2p 0 v1n 0 {G3}
gg3n b2n 0 v1p 0 {G3}
c2p b2p 0 {C2}
c2n b2n 0 {C2}
* DC path for the integrating node, far below the band
r2p b2p 0 1e12
r2n b2n 0 1e12
cf4p f4p 0 {CF}
cf4n f4n 0 {CF}
cf7p f7p 0 {CF}
cf7n f7n 0 {CF}
"""


def expected(kind, freq):
    """Loop gains with the gates of the joined f nets on the output; the
    inner break grounds f7 for ac, which takes its gates off."""
    s = 2j * np.pi * freq
    first = s * C1 + G1
    node_x = s * CX + GX
    if kind == "inner":
        return G3 * G4 / (first * s * (C2 + CF))
    second = s * (C2 + 2 * CF)
    if kind == "outer":
        return G7 * G2 * G3 / (node_x * (first * second + G3 * G4))
    return (G3 * G4 + G3 * G2 * G7 / node_x) / (first * second)


@pytest.mark.parametrize("kind", loop.BREAKS)
def test_each_break_measures_its_own_loop(tmp_path, kind):
    assert shutil.which("ngspice"), "ngspice is not installed"
    name = f"loop_{kind}"
    deck = f"{NETWORK}{loop.break_lines(kind)}.control\n{loop.analysis(name)}\n.endc\n.end\n"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / f"{name}.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, check=True, capture_output=True)
    freq, gain = loop.gain(tmp_path, name)
    assert np.allclose(gain, expected(kind, freq), rtol=1e-4)


def test_the_three_loops_differ():
    freq = np.array([1e8, 5e8])
    inner, outer, whole = (expected(kind, freq) for kind in ("inner", "outer", "all"))
    assert np.all(np.abs(inner - whole) > 0.1 * np.abs(whole))
    assert np.all(np.abs(outer) < 0.5)


def test_breaks_open_the_right_ports():
    inner, outer, whole = (loop.break_lines(kind) for kind in ("inner", "outer", "all"))
    assert "vprp f4p b2p" in inner and "lhop b2p f7p" in inner and "chop f7p 0" in inner
    assert "vprp f7p b2p" in outer and "vjnp f4p b2p 0" in outer
    assert "vprp f4p b2p" in whole and "vjnp f7p f4p 0" in whole
    for text in (inner, outer, whole):
        assert "vprn" in text and text.count(" 180") == 2


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_smallest_margin_in_both_orders():
    assert loop.smallest({"inner": 60.0, "all": 53.0}) == ("all", 53.0)
    assert loop.smallest({"inner": 50.0, "all": 53.0}) == ("inner", 50.0)


def test_missing_all_feedback_crossing_fails():
    with pytest.raises(spice.SimulationError):
        loop.smallest({"inner": 60.0})


def test_loop_below_unity_prints_its_peak(capsys):
    freq = np.logspace(6, 10, 81)
    gain = 0.3 / (1 + 1j * freq / 1e9)
    assert loop.summarise(freq, gain, "outer") is None
    printed = capsys.readouterr().out
    assert printed.startswith("outer_peak_db = ")
    assert float(printed.split("=")[1]) == pytest.approx(20 * np.log10(0.3), abs=0.01)


def test_crossing_loop_prints_its_margin(capsys):
    freq = np.logspace(6, 10, 161)
    gain = 10 / (1 + 1j * freq / 1e7)
    margin = loop.summarise(freq, gain, "inner", "_code0")
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(99))), abs=0.2)
    assert capsys.readouterr().out.startswith("pm_inner_code0_deg = ")


def test_runs_on_different_sweeps_fail(tmp_path):
    (tmp_path / "x_v.txt").write_text("frequency frequency vreturn vreturn\n1e6 0 1 0\n2e6 0 1 0\n")
    (tmp_path / "x_i.txt").write_text("frequency frequency iprobe iprobe\n1e6 0 1 0\n3e6 0 1 0\n")
    with pytest.raises(spice.SimulationError):
        loop.gain(tmp_path, "x")


def test_missing_run_fails(tmp_path):
    (tmp_path / "x_v.txt").write_text("frequency frequency vreturn vreturn\n1e6 0 1 0\n2e6 0 1 0\n")
    with pytest.raises(ValueError):
        loop.gain(tmp_path, "x")


# -----------------------------------------------------------------------------
# Cells of the drawn block's bench
# -----------------------------------------------------------------------------

def test_drawn_block_comes_from_the_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt dg_bq2 inp inn outp outn\n.ends dg_bq2\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    cells = loop.alone_cells(types.SimpleNamespace(inside=True))
    assert cells.startswith(f".include {netlist}\n")
    assert "circuits/dg_bq2.spice" not in cells
    for name in ("dg_gm", "dg_cm", "dg_capbank", "dg_tia", "dg_replica", "dg_bq1"):
        assert f"circuits/{name}.spice" in cells


def test_netlist_without_the_block_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt dg_gm a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(spice.SimulationError):
        loop.alone_cells(types.SimpleNamespace(inside=True))
