#!/usr/bin/env python3
# ============================================================================
# records.py         crossed-corner and mismatch records outside sign-off
# ============================================================================
# Each case runs the test-mode trim once through the testmode bench, then the
# other benches at the code it picked. The tables go to doc/ as generated
# files that name this script, the date and the commit of the run.
import argparse
import concurrent.futures
import datetime
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import channel, spice  # noqa: E402

ROOT = spice.ROOT

CROSSING_BENCHES = ("ac", "pulse", "hd3")
CROSSING_DECKS = ("stab", "startup")
MISMATCH_SEEDS = range(1, 9)
MISMATCH_CORNER = "typ"

# The drawn biquad is simulated from its extracted layout, as in sign-off
EXTRACTED = pathlib.Path(os.environ.get("DG_EXTRACTED", ROOT / "build" / "pex")).resolve()

# Columns of the tables: bench, figure, heading, format
CROSSING_COLUMNS = [
    ("testmode", "code",          "code",           "{:.0f}"),
    ("testmode", "amp_mv",        "amp (mV)",       "{:.1f}"),
    ("testmode", "step_min_ps",   "step (ps)",      "{:.1f}"),
    ("ac",       "rt_db",         "Rt (dBohm)",     "{:.2f}"),
    ("ac",       "bw_mhz",        "f3 (MHz)",       "{:.1f}"),
    ("ac",       "landing_mhz",   "landing (MHz)",  "{:.1f}"),
    ("ac",       "r6",            "f-6/f3",         "{:.3f}"),
    ("ac",       "r12",           "f-12/f3",        "{:.3f}"),
    ("ac",       "r20",           "f-20/f3",        "{:.3f}"),
    ("pulse",    "shape_err_pct", "shape (%)",      "{:.2f}"),
    ("hd3",      "hd3_dbc",       "HD3 (dBc)",      "{:.1f}"),
    ("stab",     "tia_pm_deg",    "TIA pm",         "{:.1f}"),
    ("stab",     "bq1_pm_deg",    "BQ1 pm",         "{:.1f}"),
    ("stab",     "cm_pm_deg",     "cm pm",          "{:.1f}"),
    ("stab",     "replica_pm_deg", "rail pm",       "{:.1f}"),
    ("startup",  "settle_us",     "settle (us)",    "{:.2f}"),
]
MISMATCH_COLUMNS = [
    ("testmode", "code",          "code",           "{:.0f}"),
    ("ac",       "bw_mhz",        "f3 (MHz)",       "{:.1f}"),
    ("ac",       "rt_db",         "Rt (dBohm)",     "{:.2f}"),
    ("ac",       "offset_mv",     "offset (mV)",    "{:.2f}"),
    ("bq2",      "q_code7",       "BQ2 Q, code 7",  "{:.3f}"),
]


def bench(name, corner, code=None, seed=None):
    """Figures of one bench run, or the reason it failed."""
    command = [sys.executable, str(ROOT / "benches" / f"{name}.py"), "--corner", corner]
    if code is not None:
        command += ["--code", str(code)]
    env = dict(os.environ, DG_RUNS=str(ROOT / "build" / "records"), DG_EXTRACTED=str(EXTRACTED))
    if seed is not None:
        env["DG_SEED"] = str(seed)
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-1:] or ["no output"]
        return None, f"{name} failed: {tail[0][:160]}"
    return spice.values(result.stdout), None


def deck(name, corner):
    """A plain deck at a crossed corner, written as signoff writes it: the
    kit's corner libraries first, the supply and temperature again last."""
    c = {**channel.CORNERS, **channel.CROSSINGS}[corner]
    folder = ROOT / "build" / "records" / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    conditions = f".temp {c['temp']}\n.param vdd={c['vdd']}\n.param vddd={c['vdd']}\n"
    text = (ROOT / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    text = text.replace(str(ROOT / "circuits" / "dg_bq2.spice"), str(EXTRACTED / "dg_bq2.spice"))
    title, body = text.split("\n", 1)
    head, end = body.rsplit("\n.end", 1)
    header = spice.kit_header(c["process"], c.get("res"), c.get("cap"), c["temp"], c["vdd"])
    (folder / "run.sp").write_text(f"{title}\n{header}.option seed=1\n{conditions}{head}\n"
                                   f"{conditions}.end{end}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or spice.FATAL.search(log):
        return None, f"{name} failed: see {folder / 'run.log'}"
    figures = spice.values(log)
    post = ROOT / "benches" / f"{name}_post.py"
    if post.is_file():
        result = subprocess.run([sys.executable, str(post)], cwd=ROOT, capture_output=True,
                                text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        if result.returncode != 0:
            return None, f"{name} post failed: {result.stderr.strip()[-160:]}"
        figures.update(spice.values(result.stdout))
    return figures, None


def case(corner, benches, seed=None, decks=()):
    figures, failures = {}, []
    trim, error = bench("testmode", corner, seed=seed)
    if error:
        return {}, [error]
    figures["testmode"] = trim
    for name in benches:
        # BQ2 alone is fitted at fixed codes and needs no trim
        code = None if name == "bq2" else int(trim["code"])
        values, error = bench(name, corner, code, seed)
        if error:
            failures.append(error)
        else:
            figures[name] = values
    for name in decks:
        values, error = deck(name, corner)
        if error:
            failures.append(error)
        else:
            figures[name] = values
    return figures, failures


def table(title, cases, columns, results):
    lines = [f"| {title} | " + " | ".join(c[2] for c in columns) + " |",
             "|---|" + "---|" * len(columns)]
    notes = []
    for label in cases:
        figures, failures = results[label]
        cells = []
        for bench_name, figure, _, form in columns:
            value = figures.get(bench_name, {}).get(figure)
            cells.append(form.format(value) if value is not None else "failed")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
        notes += [f"- {label}: {failure}" for failure in failures]
    return lines, notes


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "circuits", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write(path, heading, text, lines, notes, started, source):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    body = [f"# {heading}", "",
            f"Generated by benches/records.py from {started} to {stamp} on the circuits of commit "
            f"{source}, as they stood when the run started. "
            "Every figure comes from the transistor schematic with BQ2's extracted layout.", "", text, ""] + lines
    if notes:
        body += ["", "The runs below failed and have no figures."] + [""] + notes
    path.write_text("\n".join(body) + "\n")
    print("\n".join(lines + notes))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["crossings", "mismatch"])
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    if not (EXTRACTED / "dg_bq2.spice").is_file():
        sys.exit(f"records: {EXTRACTED / 'dg_bq2.spice'} is missing: run make pex")
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    source = commit()

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        if args.record == "crossings":
            cases = list(channel.CROSSINGS)
            futures = {c: pool.submit(case, c, CROSSING_BENCHES, decks=CROSSING_DECKS)
                       for c in cases}
        else:
            cases = [f"seed {s}" for s in MISMATCH_SEEDS]
            futures = {f"seed {s}": pool.submit(case, MISMATCH_CORNER, ("ac", "bq2"), s)
                       for s in MISMATCH_SEEDS}
        results = {c: f.result() for c, f in futures.items()}

    if args.record == "crossings":
        text = ("Each crossed corner was trimmed at 27 C and 1.20 V with its own process and "
                "passives, then measured at its own supply and temperature. The corners are "
                "named by process, passives, temperature and supply.")
        for name, c in channel.CROSSINGS.items():
            text += (f"\n- {name}: {c['process']}, rppd and cap_cmim {c.get('res', 'typ')}, "
                     f"{c['temp']} C, {c['vdd']:.2f} V")
        lines, notes = table("corner", cases, CROSSING_COLUMNS, results)
        write(ROOT / "doc" / "crossings.md", "Crossed corners", text, lines, notes, started, source)
    else:
        text = (f"Eight fixed seeds of the kit's mismatch at {MISMATCH_CORNER}, each trimmed by "
                "its own test-mode sweep. The trim, the ac run and the BQ2 run are separate "
                "netlists, so each draws the seed's mismatch for its own devices.")
        lines, notes = table("seed", cases, MISMATCH_COLUMNS, results)
        write(ROOT / "doc" / "mismatch.md", "Mismatch", text, lines, notes, started, source)
    if any(failures for _, failures in results.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()
