# =============================================================================
# test_startup.py  Settling times of the startup deck against known answers
# =============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import startup_post as post

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "startup_post.py"


def first_order(t, start, tau, initial, final):
    rise = final + (initial - final) * np.exp(-(t - start) / tau)
    return np.where(t < start, initial, rise)


# -----------------------------------------------------------------------------
# settle_time
# -----------------------------------------------------------------------------

def test_settle_first_order_rise():
    t = np.linspace(0, 20e-6, 20001)
    v = first_order(t, 1e-6, 1e-6, 0.0, 0.95)
    assert post.settle_time(t, v, 1e-6) == pytest.approx(math.log(100) * 1e-6, rel=2e-3)


def test_settle_first_order_fall():
    # settling from above: the band is entered from the other side
    t = np.linspace(0, 20e-6, 20001)
    v = first_order(t, 2e-6, 0.5e-6, 1.2, 0.9)
    expected = 0.5e-6 * math.log(0.3 / (0.01 * 0.9))
    assert post.settle_time(t, v, 2e-6) == pytest.approx(expected, rel=2e-3)


def test_settle_measured_from_start():
    t = np.linspace(0, 20e-6, 20001)
    v = first_order(t, 1e-6, 1e-6, 0.0, 1.0)
    from_zero = post.settle_time(t, v, 0.0)
    from_edge = post.settle_time(t, v, 1e-6)
    assert from_zero - from_edge == pytest.approx(1e-6, rel=1e-3)


def test_settle_ringing_takes_last_exit():
    t = np.linspace(0, 20e-6, 40001)
    tau, period = 1e-6, 0.4e-6
    v = 1.0 + 0.5 * np.exp(-t / tau) * np.cos(2 * np.pi * t / period)
    settled = post.settle_time(t, v, 0.0)
    # envelope reaches the band at tau ln 50, the last exit is a peak before it
    assert tau * math.log(50) - period / 2 <= settled <= tau * math.log(50) + 1e-8
    assert np.all(np.abs(v[t > settled + 1e-8] - 1.0) <= 0.01)


def test_settle_flat_signal_is_zero():
    t = np.linspace(0, 1e-6, 101)
    assert post.settle_time(t, np.full_like(t, 0.9), 0.2e-6) == 0.0


@pytest.mark.parametrize("change, message", [
    (lambda t, v: (t, np.where(t > 0.5e-6, np.nan, v)), "NaN"),
    (lambda t, v: (t[::-1], v), "increase"),
    (lambda t, v: (t, v[:-1]), "one length"),
    (lambda t, v: (t, v * 0.0), "zero"),
    (lambda t, v: (t, v + 0.05 * t / t[-1]), "still moving"),
])
def test_settle_rejects_bad_records(change, message):
    t = np.linspace(0, 1e-6, 101)
    v = np.full_like(t, 0.9)
    with pytest.raises(ValueError, match=message):
        post.settle_time(*change(t, v), 0.1e-6)


def test_settle_rejects_start_outside_record():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError, match="outside"):
        post.settle_time(t, np.full_like(t, 0.9), 2e-6)


# -----------------------------------------------------------------------------
# event_start
# -----------------------------------------------------------------------------

def ramp(t, start, duration, level):
    return np.clip((t - start) / duration, 0, 1) * level


def test_event_start_of_a_ramp():
    t = np.linspace(0, 3e-6, 1501)
    assert post.event_start(t, ramp(t, 0.1e-6, 1e-6, 1.2)) == pytest.approx(0.1e-6, abs=1e-12)


@pytest.mark.parametrize("stimulus, message", [
    (lambda t: ramp(t, 0.1e-6, 1e-6, 1.2) + 0.5, "start at rest"),
    (lambda t: 0 * t, "never leaves"),
    (lambda t: ramp(t, 0.1e-6, 0.2e-6, 1.2) - ramp(t, 1e-6, 0.2e-6, 1.2), "more than once"),
])
def test_event_start_rejects_odd_stimuli(stimulus, message):
    t = np.linspace(0, 3e-6, 1501)
    with pytest.raises(ValueError, match=message):
        post.event_start(t, stimulus(t))


# -----------------------------------------------------------------------------
# Whole record and command line
# -----------------------------------------------------------------------------

def record(tau_ramp, tau_enable):
    """Columns as the deck writes them: each case rises from its own event."""
    t = np.linspace(0, 4e-6, 4001)
    columns = {
        "time": t,
        "ramp": ramp(t, 0.1e-6, 1e-6, 1.2),
        "enable": np.where(t > 0.1e-6, 1.2, 0.0),
        "tia_error": np.full_like(t, 0.4e-3),
        "sense": np.full_like(t, -0.2e-3),
    }
    for case, tau in (("ramp", tau_ramp), ("enable", tau_enable)):
        columns[f"{case}_vf"] = first_order(t, 0.1e-6, tau, 0.0, 0.94)
        columns[f"{case}_vt"] = first_order(t, 0.1e-6, tau / 2, 0.0, 0.95)
        columns[f"{case}_cm"] = first_order(t, 0.1e-6, tau / 4, 0.0, 0.45)
    return columns


def write_record(folder, columns):
    names = list(columns)
    rows = np.array([columns[name] for name in names]).T
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows)
    (Path(folder) / "startup.txt").write_text(text + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


@pytest.mark.parametrize("tau_ramp, tau_enable", [(0.3e-6, 0.1e-6), (0.1e-6, 0.3e-6)])
def test_slowest_case_sets_the_figure(tmp_path, tau_ramp, tau_enable):
    write_record(tmp_path, record(tau_ramp, tau_enable))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = {k: float(v) for k, v in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    slowest = max(tau_ramp, tau_enable) * math.log(100) * 1e6
    assert printed["settle_us"] == pytest.approx(slowest, rel=5e-3)
    assert printed["settle_ramp_us"] == pytest.approx(tau_ramp * math.log(100) * 1e6, rel=5e-3)
    assert printed["settle_enable_us"] == pytest.approx(tau_enable * math.log(100) * 1e6, rel=5e-3)
    assert printed["tia_cm_error_mv"] == pytest.approx(0.4)
    assert printed["sense_offset_mv"] == pytest.approx(-0.2)


def test_slowest_signal_is_found_whichever_it_is(tmp_path):
    columns = record(0.1e-6, 0.1e-6)
    t = columns["time"]
    columns["enable_cm"] = first_order(t, 0.1e-6, 0.3e-6, 0.0, 0.45)
    write_record(tmp_path, columns)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "last to settle: cm after the enable" in done.stdout
    settled = float(re.search(r"(?m)^settle_us = (\S+)$", done.stdout).group(1))
    assert settled == pytest.approx(0.3 * math.log(100), rel=2e-3)


def test_missing_record_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "settle_us" not in done.stdout


def test_record_without_a_column_fails(tmp_path):
    columns = record(0.1e-6, 0.1e-6)
    del columns["enable_vt"]
    write_record(tmp_path, columns)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "enable_vt" in done.stderr


def test_record_that_ends_moving_fails(tmp_path):
    write_record(tmp_path, record(2e-6, 0.1e-6))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "still moving" in done.stderr
