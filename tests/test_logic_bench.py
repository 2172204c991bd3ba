# ============================================================================
# test_logic_bench.py  Sequencer bench output and its planted fault
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import logic

REPO  = Path(__file__).resolve().parents[1]
FAULT = REPO / "tests" / "faults" / "logic_fire_late.patch"

GOOD_OUTPUT = """logic.checks = 8453
logic.failures = 0
rtl/tb/dg_seq_tb.sv:520: $finish called at 5739000 (1ps)
"""

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_count_lines_are_read():
    assert logic.parse_output(GOOD_OUTPUT) == (0, 8453)
    text = "logic: FAIL at 4.000 ns in reset: DONE is x, model 0\nlogic.checks = 12\nlogic.failures = 3\n"
    assert logic.parse_output(text) == (3, 12)


@pytest.mark.parametrize("text", [
    "",
    "logic.checks = 8453\n",
    "logic.failures = 0\n",
    "logic.checks = 0\nlogic.failures = 0\n",
])
def test_missing_count_fails(text):
    with pytest.raises(logic.LogicBenchError):
        logic.parse_output(text)


@pytest.mark.parametrize("line", [
    "logic.failures = x",
    "logic.failures = -1",
    "logic.failures = 2.5",
    "logic.failures 0",
    "logic.failures = 0 of 8453",
])
def test_garbled_count_fails(line):
    with pytest.raises(logic.LogicBenchError, match="garbled"):
        logic.parse_output(f"logic.checks = 8453\n{line}\n")


def test_repeated_count_fails():
    with pytest.raises(logic.LogicBenchError):
        logic.parse_output("logic.checks = 8453\nlogic.failures = 0\nlogic.failures = 0\n")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_bench(root, folder):
    result = subprocess.run([sys.executable, str(root / "benches" / "logic.py")],
                            cwd=root, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert len(figures) == 1, result.stdout
    return int(figures[0].split("=")[1])


def copy_project(destination):
    shutil.copytree(REPO / "rtl", destination / "rtl")
    (destination / "benches").mkdir()
    shutil.copy(REPO / "benches" / "logic.py", destination / "benches")
    return destination


@needs_icarus
def test_product_passes(tmp_path):
    assert run_bench(REPO, tmp_path / "run") == 0


@needs_icarus
def test_fire_late_is_caught(tmp_path):
    root = copy_project(tmp_path / "copy")
    subprocess.run(["patch", "-p1", "--batch", "--input", str(FAULT)], cwd=root,
                   check=True, capture_output=True)
    assert run_bench(root, tmp_path / "run") > 0


@needs_icarus
def test_compile_error_fails(tmp_path):
    root = copy_project(tmp_path / "copy")
    source = root / "rtl" / "dg_seq.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = subprocess.run([sys.executable, str(root / "benches" / "logic.py")], cwd=root,
                            capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run")))
    assert result.returncode != 0
    assert "failures =" not in result.stdout
