#!/usr/bin/env python3
# ============================================================================
# run_benches.py     bench runs behind the datasheet curves
# ============================================================================
import argparse
import concurrent.futures
import os
import pathlib
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import channel, spice  # noqa: E402

PULSE_CORNERS = ("slow_cold", "fast_cold")
HD3_LEVELS_MV = (50, 100, 150, 200, 250)
WORKERS       = 2                          # ngspice runs at a time


class BenchFailure(RuntimeError):
    pass


def bench(runs, name, corner, *options, label=None, folder=None):
    """One bench run; its output goes to RUNS/LABEL.out and its figures are returned."""
    label = label or f"{name}_{corner}"
    command = [sys.executable, str(ROOT / "benches" / f"{name}.py"), "--corner", corner, *options]
    env = dict(os.environ, DG_RUNS=str(folder or runs))
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (runs / f"{label}.out").write_text(output)
    if result.returncode != 0:
        tail = output.strip().splitlines()[-1:] or ["no output"]
        raise BenchFailure(f"{label}: exit {result.returncode}, {tail[0][:200]}")
    print(f"{label}: {time.monotonic() - started:.0f} s", flush=True)
    return spice.values(result.stdout)


def psr_deck(runs, corner="typ"):
    """benches/psr.sp as signoff writes a plain deck: the corner's libraries
    first, the supply and temperature again after the deck."""
    c = channel.CORNERS[corner]
    folder = runs / "psr" / corner
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    text = (ROOT / "benches" / "psr.sp").read_text().replace("$ROOT", str(ROOT))

    # the drawn biquad from its extracted layout, as the channel benches take it
    extracted = os.environ.get("DG_EXTRACTED")
    if extracted:
        netlist = (ROOT / extracted / "dg_bq2.spice").resolve()
        if not netlist.is_file():
            raise BenchFailure(f"psr_{corner}: {netlist} is missing: run make pex")
        text = text.replace(str(ROOT / "circuits" / "dg_bq2.spice"), str(netlist))

    conditions = f".temp {c['temp']}\n.param vdd={c['vdd']}\n.param vddd={c['vdd']}\n"
    title, body = text.split("\n", 1)
    head, end = body.rsplit("\n.end", 1)
    header = spice.kit_header(c["process"], None, None, c["temp"], c["vdd"])
    deck = f"{title}\n{header}.option seed=1\n{conditions}{head}\n{conditions}.end{end}"
    started = time.monotonic()
    try:
        log = spice.run(deck, folder, "run")
    except spice.SimulationError as error:
        raise BenchFailure(f"psr_{corner}: {error}") from None
    (runs / f"psr_{corner}.out").write_text(log)
    print(f"psr_{corner}: {time.monotonic() - started:.0f} s", flush=True)
    return spice.values(log)


def main():
    parser = argparse.ArgumentParser(prog="doc/plots/run_benches.py")
    parser.add_argument("runs", type=pathlib.Path, help="run folder under build/")
    args = parser.parse_args()
    runs = args.runs.resolve()
    if not runs.is_relative_to(ROOT / "build"):
        raise SystemExit(f"{runs}: the run folder must lie under build/")

    # sweeps of an earlier trim would be taken for this one's
    runs.mkdir(parents=True, exist_ok=True)
    for old in [*runs.glob("*.out"), *runs.glob("hd3_*mv"),
                *(runs / name for name in ("testmode", "pulse", "ac", "noise", "psr"))]:
        if old.is_dir():
            shutil.rmtree(old)
        elif old.exists():
            old.unlink()

    failures = []
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        # trims first: the typical one sets the code of every run at typ
        testmode = pool.submit(bench, runs, "testmode", "typ")
        jobs = [pool.submit(bench, runs, "pulse", corner) for corner in PULSE_CORNERS]
        jobs.append(pool.submit(psr_deck, runs))
        try:
            code = int(testmode.result()["code"])
        except (BenchFailure, KeyError) as error:
            failures.append(f"testmode_typ: {error}")
            code = None

        # runs at typ with the code that the test-mode trim picked
        if code is not None:
            fixed = ("--code", str(code))
            for name in ("pulse", "ac", "noise"):
                jobs.append(pool.submit(bench, runs, name, "typ", *fixed))
            for level in HD3_LEVELS_MV:
                jobs.append(pool.submit(bench, runs, "hd3", "typ", *fixed, "--level", str(level),
                                        label=f"hd3_typ_{level:03d}mv",
                                        folder=runs / f"hd3_{level:03d}mv"))
        for job in jobs:
            try:
                job.result()
            except BenchFailure as error:
                failures.append(str(error))

    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
