# =============================================================================
# test_stab.py  Stab deck and its figures against known loops
# =============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import stab_post

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stab.sp"
FREQ = np.logspace(1, math.log10(20e9), 373)

# Two poles of every known loop, and its second stage and node resistance
POLE_X = 10e6
POLE_R = 159.155e6
R_X = 1e3


def loop_of(a0, freq=FREQ):
    """Known loop gain a0 / ((1 + s/wx) (1 + s/wr))."""
    s = 2j * np.pi * np.asarray(freq)
    return a0 / ((1 + s / (2 * np.pi * POLE_X)) * (1 + s / (2 * np.pi * POLE_R)))


def exact_margin(a0):
    """Phase margin of loop_of(a0) from its crossing, solved densely."""
    freq = np.logspace(5, 11, 600001)
    gain = loop_of(a0, freq)
    k = np.nonzero(np.abs(gain) < 1)[0][0]
    return 180 + math.degrees(np.angle(gain[k]))


# -----------------------------------------------------------------------------
# Known network driven by the deck's own control section
# -----------------------------------------------------------------------------

def differential_break(label, dm, cm):
    """Two-stage loop on each side: the first stage takes dm of the forward
    difference and cm of the forward mean, the second drives the return side."""
    lines = []
    for side, other in (("p", "n"), ("n", "p")):
        x, ret, fwd, fwd_other = f"{label}x{side}", f"{label}{side}", f"{label}f{side}", f"{label}f{other}"
        lines += [
            f"g{label}d{side} 0 {x} {fwd} {fwd_other} {{{dm}/2/{R_X}}}",
            f"g{label}c{side} 0 {x} {fwd} 0 {{{cm}/2/{R_X}}}",
            f"g{label}o{side} 0 {x} {fwd_other} 0 {{{cm}/2/{R_X}}}",
            f"r{label}x{side} {x} 0 {R_X}",
            f"c{label}x{side} {x} 0 {1 / (2 * math.pi * POLE_X * R_X):.6e}",
            f"g{label}r{side} {ret} 0 {x} 0 1m",
            f"r{label}r{side} {ret} 0 2k",
            f"c{label}r{side} {ret} 0 {1 / (2 * math.pi * POLE_R * 1e3) / 2:.6e}",
            f"r{label}f{side} {fwd} 0 2k",
            f"c{label}f{side} {fwd} 0 {1 / (2 * math.pi * POLE_R * 1e3) / 2:.6e}",
            f"v{label}{side} {fwd} {ret} dc 0 ac 0",
            f"i{label}{side} 0 {ret} dc 0 ac 0",
        ]
    return lines


def single_break(label, gain):
    x, fwd = f"{label}x", f"{label}p"
    return [
        f"g{label}i 0 {x} {fwd} 0 {{{gain}/{R_X}}}",
        f"r{label}x {x} 0 {R_X}",
        f"c{label}x {x} 0 {1 / (2 * math.pi * POLE_X * R_X):.6e}",
        f"g{label}r {label} 0 {x} 0 1m",
        f"r{label}r {label} 0 2k",
        f"c{label}r {label} 0 {1 / (2 * math.pi * POLE_R * 1e3) / 2:.6e}",
        f"r{label}f {fwd} 0 2k",
        f"c{label}f {fwd} 0 {1 / (2 * math.pi * POLE_R * 1e3) / 2:.6e}",
        f"v{label} {fwd} {label} dc 0 ac 0",
        f"i{label} 0 {label} dc 0 ac 0",
    ]


def by_code(at0, at15):
    return f"({at0}+({at15}-{at0})*code/15)"


def known_deck(gains):
    """The deck's control section around known loops. gains maps
    (label, mode) to its DC loop gain at codes 0 and 15."""
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", DECK.read_text())
    assert control, "the stab deck has no control section"
    lines = ["* known loops for the stab deck", ".param code=0"]
    for label in ("t", "b1", "b2"):
        lines += differential_break(label, by_code(*gains[(label, "dm")]), by_code(*gains[(label, "cm")]))
    for label in ("gvf", "gvt"):
        lines += single_break(label, by_code(*gains[(label, "se")]))
    return "\n".join(lines) + "\n" + control.group(0) + "\n.end\n"


def run_known(tmp_path, gains):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "known.sp").write_text(known_deck(gains))
    done = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
    return stab_post.stab_figures(stab_post.results(tmp_path))


# Each worst-case pick sees unequal values in both orders across the two sets
KNOWN = {
    "first": {
        ("t", "dm"): (20, 10), ("t", "cm"): (30, 12),
        ("b1", "dm"): (8, 25), ("b1", "cm"): (0.5, 25),
        ("b2", "dm"): (1, 1), ("b2", "cm"): (0.5, 0.4),
        ("gvf", "se"): (50, 12), ("gvt", "se"): (9, 14),
    },
    "second": {
        ("t", "dm"): (10, 20), ("t", "cm"): (12, 20),
        ("b1", "dm"): (25, 8), ("b1", "cm"): (40, 0.5),
        ("b2", "dm"): (1, 1), ("b2", "cm"): (0.4, 0.5),
        ("gvf", "se"): (9, 14), ("gvt", "se"): (50, 12),
    },
}


@pytest.mark.parametrize("name", KNOWN)
def test_known_loops_through_the_deck(tmp_path, name):
    gains = KNOWN[name]
    values, notes = run_known(tmp_path, gains)

    def worst(label, mode):
        return min(exact_margin(a0) for a0 in gains[(label, mode)] if a0 > 1)

    assert values["tia_pm_deg"] == pytest.approx(worst("t", "dm"), abs=0.3)
    assert values["bq1_pm_deg"] == pytest.approx(worst("b1", "dm"), abs=0.3)
    assert values["cm_pm_deg"] == pytest.approx(min(worst("t", "cm"), worst("b1", "cm")), abs=0.3)
    assert values["replica_pm_deg"] == pytest.approx(min(worst("gvf", "se"), worst("gvt", "se")), abs=0.3)
    assert values["tia_loop_gain"] == pytest.approx(min(gains[("t", "dm")]), rel=1e-3)
    assert values["cm_bq2_peak_db"] == pytest.approx(20 * math.log10(max(gains[("b2", "cm")])), abs=0.01)
    assert "cm_bq1_peak_db" not in values


def test_margins_differ_enough_to_tell_the_loops_apart():
    margins = sorted(exact_margin(a0) for a0 in (8, 9, 10, 12, 14, 20, 25, 30, 40, 50))
    assert min(np.diff(margins)) > 1.0


# -----------------------------------------------------------------------------
# Runs written by hand
# -----------------------------------------------------------------------------

def half_runs(loop):
    """Voltage-run return voltage and current-run probe current of a half
    circuit with loop gain `loop`, for 1 V and 1 A (equal node impedances)."""
    za = zb = np.full(len(loop), 1e3 + 0j)
    gm = loop * (za + zb) / (za * zb)
    total = za + zb + gm * za * zb
    v_return = -(za + gm * za * zb) / total
    i_probe = -za / total
    return v_return, i_probe


def write_run(folder, label, mode, run, code, loop, flip=False):
    v_return, i_probe = half_runs(loop)
    if run == "i":
        v_return = v_return * 0          # the probe carries no voltage
    forward = v_return + (1.0 if run == "v" else 0.0)
    if mode == "se":
        columns = {f"v({label})": v_return, f"v({label}p)": forward, f"i(v{label})": i_probe}
    else:
        scale = {"dm": (0.5, -0.5), "cm": (1.0, 1.0)}[mode]
        if flip:
            scale = (scale[0], -scale[1])
        columns = {}
        for side, k in zip("pn", scale):
            columns[f"v({label}{side})"] = k * v_return
            columns[f"v({label}f{side})"] = k * forward
            columns[f"i(v{label}{side})"] = k * i_probe
    header = ["frequency", "frequency"]
    rows = [FREQ, np.zeros(len(FREQ))]
    for name, value in columns.items():
        header += [name, name]
        rows += [np.real(value), np.imag(value)]
    text = " ".join(header) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in np.array(rows).T)
    (Path(folder) / f"{label}_{mode}_{run}_{code}.txt").write_text(text + "\n")


def write_all(folder, gains, flip=()):
    for (label, mode), (a0, a15) in gains.items():
        if (label, mode) == ("b2", "dm"):
            continue
        for code, a in ((0, a0), (15, a15)):
            for run in "vi":
                write_run(folder, label, mode, run, code, loop_of(a), flip=(label, mode) in flip)


def test_written_runs_give_the_known_margins(tmp_path):
    gains = KNOWN["first"]
    write_all(tmp_path, gains)
    values, _ = stab_post.stab_figures(stab_post.results(tmp_path))
    assert values["tia_pm_deg"] == pytest.approx(exact_margin(20), abs=0.3)
    assert values["bq1_pm_deg"] == pytest.approx(exact_margin(25), abs=0.3)
    assert values["replica_pm_deg"] == pytest.approx(exact_margin(50), abs=0.3)


def test_common_mode_loop_near_unity_fails(tmp_path):
    gains = dict(KNOWN["first"])
    gains[("b2", "cm")] = (0.5, 0.8)          # -1.9 dB, never crossing
    write_all(tmp_path, gains)
    with pytest.raises(stab_post.StabError, match="bq2 common-mode loop at code 15 peaks"):
        stab_post.stab_figures(stab_post.results(tmp_path))


def test_no_crossing_common_mode_loop_fails(tmp_path):
    gains = dict(KNOWN["first"])
    gains[("t", "cm")] = (0.3, 0.3)
    gains[("b1", "cm")] = (0.3, 0.3)
    write_all(tmp_path, gains)
    with pytest.raises(stab_post.StabError, match="no common-mode loop crosses"):
        stab_post.stab_figures(stab_post.results(tmp_path))


def test_differential_loop_without_crossing_fails(tmp_path):
    gains = dict(KNOWN["first"])
    gains[("b1", "dm")] = (0.6, 25)
    write_all(tmp_path, gains)
    with pytest.raises(stab_post.StabError, match="bq1 differential: the loop at code 0 never crosses"):
        stab_post.stab_figures(stab_post.results(tmp_path))


def test_differential_run_without_antiphase_fails(tmp_path):
    write_all(tmp_path, KNOWN["first"], flip={("t", "dm")})
    with pytest.raises(stab_post.StabError, match="probe carries 0 V"):
        stab_post.results(tmp_path)


def test_missing_run_fails(tmp_path):
    write_all(tmp_path, KNOWN["first"])
    (tmp_path / "gvt_se_i_15.txt").unlink()
    with pytest.raises(stab_post.StabError, match="no such file"):
        stab_post.results(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_all(tmp_path, KNOWN["first"])
    path = tmp_path / "b1_cm_v_0.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(stab_post.StabError, match="cannot parse"):
        stab_post.results(tmp_path)


def test_run_without_a_column_fails(tmp_path):
    write_all(tmp_path, KNOWN["first"])
    path = tmp_path / "t_dm_i_0.txt"
    path.write_text(path.read_text().replace("i(vtn)", "i(vxx)"))
    with pytest.raises(stab_post.StabError, match="no column"):
        stab_post.results(tmp_path)


def test_command_line_prints_figures_and_fails_without_folder(tmp_path):
    write_all(tmp_path, KNOWN["first"])
    script = ROOT / "benches" / "stab_post.py"
    done = subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert set(printed) >= {"tia_pm_deg", "bq1_pm_deg", "cm_pm_deg", "replica_pm_deg"}

    missing = subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                             env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "nowhere")))
    assert missing.returncode != 0
    assert "tia_pm_deg" not in missing.stdout
