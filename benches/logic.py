#!/usr/bin/env python3
# ============================================================================
# logic.py           sequencer testbench in Icarus
# ============================================================================
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "dg_seq.sv", ROOT / "rtl" / "tb" / "dg_seq_tb.sv")
TOP = "dg_seq_tb"
DEFAULT_FOLDER = ROOT / "build" / "runs" / "logic"

FAILURES_LINE = re.compile(r"logic\.failures = (\d+)")
CHECKS_LINE = re.compile(r"logic\.checks = (\d+)")


class LogicBenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Testbench output
# ----------------------------------------------------------------------------

def _count(text, name, pattern):
    lines = [line.strip() for line in text.splitlines()
             if line.strip().startswith(f"logic.{name}")]
    if not lines:
        raise LogicBenchError(f"no logic.{name} line in the testbench output")
    if len(lines) > 1:
        raise LogicBenchError(f"{len(lines)} logic.{name} lines in the testbench output")
    match = pattern.fullmatch(lines[0])
    if not match:
        raise LogicBenchError(f"garbled line: {lines[0]!r}")
    return int(match.group(1))


def parse_output(text):
    """Return (failures, checks) from the testbench's output."""
    failures = _count(text, "failures", FAILURES_LINE)
    checks = _count(text, "checks", CHECKS_LINE)
    if checks == 0:
        raise LogicBenchError("the testbench made no checks")
    return failures, checks


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

def _run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise LogicBenchError(f"{command[0]}: {error}") from None
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        raise LogicBenchError(f"{command[0]} exited with {result.returncode}:\n{output}")
    return output


def run(folder):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        if not source.is_file():
            raise LogicBenchError(f"missing source {source}")

    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    _run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image),
          *(str(source) for source in SOURCES)], folder, "iverilog.log")
    output = _run(["vvp", "-n", str(image)], folder, "vvp.log")
    return output, parse_output(output)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER
    try:
        output, (failures, checks) = run(folder)
    except LogicBenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("logic: "):
            print(line)
    print(f"logic: {checks} checks made, {failures} failed")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
