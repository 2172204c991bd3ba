#!/usr/bin/env python3
# ============================================================================
# flow.py            sequencer through OpenROAD, routed and timed
# ============================================================================
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "dg_seq.sdc"
STA = ROOT / "flow" / "sta.tcl"

PLATFORM = "ihp-sg13g2"
DESIGN = "dg_seq"
FLOW_FOLDERS = ("results", "logs", "reports", "objects")
CORES = 2

# Liberty corner for each check
CHECKS = {
    "setup": ("slow", "sg13g2_stdcell_slow_1p08V_125C"),
    "hold":  ("fast", "sg13g2_stdcell_fast_1p32V_m40C"),
}

FIGURE = re.compile(r"^(\w+) = (.*)$")
NUMBER = re.compile(r"^[+-]?\d+(\.\d+)?([eE][+-]?\d+)?$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")

# The path report has 3 decimals
REPORT_ROUNDING_NS = 0.0015


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------
# Violations come from the detailed router's DRC report (5_route_drc.rpt),
# checked against the last count in its log (5_2_route.log), and from the
# unrouted and antenna nets that flow/sta.tcl counts on 6_final.odb. Slack
# comes from flow/sta.tcl alone (sta_slow.log, sta_fast.log).
def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"report missing: {path}")
    return path.read_text(errors="replace")


def number(name, text):
    if not NUMBER.match(text):
        raise FlowError(f"{name}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{name}: not finite: {text!r}")
    return value


def count(name, text):
    value = number(name, text)
    if value != int(value) or value < 0:
        raise FlowError(f"{name}: not a count: {text!r}")
    return int(value)


def figures(text):
    """Every 'name = value' line of a log, each name once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name} printed twice")
        found[name] = value.strip()
    return found


def path_slacks(text):
    """Slack of every path in a report_checks listing."""
    slacks = []
    for line in text.splitlines():
        match = PATH_SLACK.match(line)
        if match:
            value = number("path slack", match.group(1))
            if value != 0 and (value < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"path slack {value} marked {match.group(2)}")
            slacks.append(value)
    return slacks


def sta_result(path, check):
    """Slack, unrouted and antenna nets from one run of flow/sta.tcl."""
    corner, library = CHECKS[check]
    text = read_text(path)
    found = figures(text)
    for name in ("library", "check", "constraints", "timed_endpoints",
                 "unrouted_nets", "antenna_nets", "worst_slack_ns"):
        if name not in found:
            raise FlowError(f"{path}: no {name} line")

    # The log must come from the corner and check asked for
    if found["library"] != library or found["check"] != check:
        raise FlowError(f"{path}: {found['check']} on {found['library']}, "
                        f"expected {check} on {library}")
    if found["constraints"] != "clean":
        raise FlowError(f"{path}: unconstrained ports or registers ({found['constraints']})")
    if count("timed_endpoints", found["timed_endpoints"]) == 0:
        raise FlowError(f"{path}: no timed path")

    # The figure must be the worst path that the report lists
    slack = number("worst_slack_ns", found["worst_slack_ns"])
    listed = path_slacks(text)
    if not listed:
        raise FlowError(f"{path}: no path in the report")
    if abs(min(listed) - slack) > REPORT_ROUNDING_NS:
        raise FlowError(f"{path}: worst slack {slack} ns, worst listed path {min(listed)} ns")

    return dict(corner=corner,
                slack_ns=slack,
                unrouted=count("unrouted_nets", found["unrouted_nets"]),
                antenna=count("antenna_nets", found["antenna_nets"]))


def drc_markers(path):
    """Markers in the detailed router's DRC report. Each starts with a
    'violation type:' line and its details are indented below it."""
    markers = 0
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif not (line[0].isspace() and markers):
            raise FlowError(f"{path}: unexpected line {line!r}")
    return markers


def router_count(path):
    """The detailed router's last count of violations in its log."""
    counts = ROUTER_COUNT.findall(read_text(path))
    if not counts:
        raise FlowError(f"{path}: no count of violations")
    return int(counts[-1])


def route_violations(drc_report, route_log):
    markers = drc_markers(drc_report)
    logged = router_count(route_log)
    if markers != logged:
        raise FlowError(f"DRC report holds {markers} markers, router log counts {logged}")
    return markers


def violations(drc_report, route_log, sta_results):
    """DRC markers, then the worst count of unrouted and of antenna nets."""
    drc = route_violations(drc_report, route_log)
    unrouted = max(result["unrouted"] for result in sta_results)
    antenna = max(result["antenna"] for result in sta_results)
    return drc, unrouted, antenna


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(command, log, env, cwd):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                              env=env, cwd=cwd)
    if done.returncode != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {done.returncode} "
                        f"(log {log}):\n" + "\n".join(tail))


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "runs" / "flow" / "work"


def flow_env(work):
    # A make above this bench must not pass its variables or jobs to the flow
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env["NUM_CORES"] = str(CORES)
    env["WORK_HOME"] = str(work)

    # Yosys's abc needs a writable TMPDIR where TERM is unset
    env["TMPDIR"] = "/tmp"
    return env


def main():
    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)

    # A fresh run each time: the flow's make would otherwise reuse old stages
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    env = flow_env(work)
    flow_home = pathlib.Path(env["FLOW_HOME"])
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    started = time.monotonic()
    run(["make", "--no-print-directory", "-f", str(flow_home / "Makefile"),
         f"DESIGN_CONFIG={CONFIG}", "finish"],
        work / "flow.log", env, work)
    flow_s = time.monotonic() - started

    # Timing on 6_final.odb with 6_final.spef, which the flow's finish step
    # extracts with OpenRCX and the platform's rules. That extraction is
    # nominal and serves both corners.
    outcomes = {}
    for check, (corner, library) in CHECKS.items():
        sta_env = dict(env, SEQ_CHECK=check, SEQ_SDC=str(SDC),
                       SEQ_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / f"{library}.lib"),
                       SEQ_ODB=str(results / "6_final.odb"),
                       SEQ_SPEF=str(results / "6_final.spef"))
        log = work / f"sta_{corner}.log"
        for path in (results / "6_final.odb", results / "6_final.spef"):
            if not path.is_file():
                raise FlowError(f"flow result missing: {path}")
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA)],
            log, sta_env, work)
        outcomes[check] = sta_result(log, check)
    total_s = time.monotonic() - started

    drc, unrouted, antenna = violations(reports / "5_route_drc.rpt",
                                        logs / "5_2_route.log", outcomes.values())
    setup, hold = outcomes["setup"], outcomes["hold"]
    print(f"flow {flow_s:.0f} s and timing {total_s - flow_s:.0f} s of wall time on {CORES} cores")
    print(f"route: {drc} DRC markers, {unrouted} unrouted nets, {antenna} antenna nets")
    print("timing on 6_final.odb with OpenRCX parasitics, derate 0.95 early and 1.05 late")
    print(f"violations = {drc + unrouted + antenna}")
    print(f"setup_slack_ns = {setup['slack_ns']:.4f}")
    print(f"hold_slack_ns = {hold['slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
