# =============================================================================
# test_psr.py  Supply-rejection deck against known supply paths
# =============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "psr.sp"

# VF: 0.25 of VDD through a pole at 100 kHz, largest at the sweep's start.
# VT: 0.5 of VDD through a series resonance at 10 MHz.
KNOWN = """* known supply paths
vsup vdd 0 dc 1.2 ac 1
xdut vdd fake_channel

.subckt fake_channel vdd
xcore vdd fake_core
.ends

.subckt fake_core vdd
ef  a  0 vdd 0 0.25
rf  a  vf 1k
cf  vf 0  1.59155n
et  b  0 vdd 0 0.5
lt  b  c  15.9155u
ct  c  vt 15.9155p
rt  vt 0  100
.ends
"""


def run_known(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", DECK.read_text())
    assert control, "the psr deck has no control section"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "known.sp").write_text(KNOWN + control.group(0) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def test_peaks_of_known_paths(tmp_path):
    log = run_known(tmp_path)
    found = {name: (float(value), float(at)) for name, value, at in
             re.findall(r"(?m)^(v[ft]_psr_db)\s*=\s*(\S+)\s+at=\s*(\S+)", log)}
    vf, vf_at = found["vf_psr_db"]
    vt, vt_at = found["vt_psr_db"]
    assert vf == pytest.approx(20 * math.log10(0.25), abs=0.01)
    assert vf_at == pytest.approx(1e3)
    assert vt == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert vt_at == pytest.approx(10e6, rel=1e-3)


def test_curves_are_written_for_the_datasheet(tmp_path):
    run_known(tmp_path)
    data = figures.read_wrdata(tmp_path / "psr.txt")
    freq = np.real(data["frequency"])
    assert freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(1e9)
    at_pole = np.argmin(np.abs(freq - 100e3))
    assert abs(data["vf_gain"][at_pole]) == pytest.approx(0.25 / math.sqrt(2), rel=1e-3)
