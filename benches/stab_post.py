#!/usr/bin/env python3
# ============================================================================
# stab_post.py       loop margins from the stab deck's runs
# ============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import figures, loops  # noqa: E402

CODES = (0, 15)
PROBE_TOLERANCE = 1e-6      # V, applied probe voltage against its setting
CM_PEAK_MAX_DB = -3.0       # a common-mode loop that never crosses unity

# Deck label of each break, the name printed for it, and its drives
BREAKS = {
    "t":  dict(name="tia", modes=("dm", "cm")),
    "b1": dict(name="bq1", modes=("dm", "cm")),
    "b2": dict(name="bq2", modes=("cm",)),
    "gvf": dict(name="vf", modes=("se",)),
    "gvt": dict(name="vt", modes=("se",)),
}

# Differential runs drive the sides with +0.5 and -0.5, common-mode runs
# with 1 each, so in its own mode every run carries 1 V or 1 A
VOLTS = 1.0
AMPS = 1.0


class StabError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# One break
# ----------------------------------------------------------------------------

def _mode_signals(data, label, mode):
    """Return voltage, forward voltage and probe current of one run in the
    drive's own mode (difference or mean of the two sides)."""
    if mode == "se":
        return data[f"v({label})"], data[f"v({label}p)"], data[f"i(v{label})"]
    sides = [(data[f"v({label}{side})"], data[f"v({label}f{side})"], data[f"i(v{label}{side})"])
             for side in "pn"]
    (vp, fp, ip), (vn, fn, i_n) = sides
    if mode == "dm":
        return vp - vn, fp - fn, ip - i_n
    return (vp + vn) / 2, (fp + fn) / 2, (ip + i_n) / 2


def read_run(folder, label, mode, run, code):
    path = pathlib.Path(folder) / f"{label}_{mode}_{run}_{code}.txt"
    try:
        data = figures.read_wrdata(path)
        return np.real(data["frequency"]), _mode_signals(data, label, mode)
    except KeyError as missing:
        raise StabError(f"{path}: no column {missing}") from None
    except ValueError as error:
        raise StabError(str(error)) from None


def break_gain(folder, label, mode, code):
    """Frequency and loop gain of one break from its two runs."""
    what = f"{BREAKS[label]['name']} {mode} code {code}"
    freq, (v_return, v_forward, _) = read_run(folder, label, mode, "v", code)
    freq_i, (_, _, i_probe) = read_run(folder, label, mode, "i", code)
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i, rtol=1e-9):
        raise StabError(f"{what}: the two runs have different frequencies")

    # the probe must carry exactly its setting, or the runs are not what the
    # deck claims (a lost alter, a sign)
    applied = v_forward - v_return
    if np.max(np.abs(applied - VOLTS)) > PROBE_TOLERANCE:
        raise StabError(f"{what}: the probe carries {applied[0].real:.4g} V, not {VOLTS:g} V")
    try:
        return freq, loops.loop_gain(v_return, VOLTS, i_probe, AMPS)
    except ValueError as error:
        raise StabError(f"{what}: {error}") from None


def break_summary(folder, label, mode, code):
    """(margin or None, peak dB, gain at the lowest frequency)."""
    freq, gain = break_gain(folder, label, mode, code)
    try:
        margin, peak_db = loops.summary(freq, gain)
    except ValueError as error:
        raise StabError(f"{BREAKS[label]['name']} {mode} code {code}: {error}") from None
    return margin, peak_db, float(abs(gain[0]))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def results(folder):
    """Summary of every break at every code, keyed (name, mode, code)."""
    found = {}
    for label, entry in BREAKS.items():
        for mode in entry["modes"]:
            for code in CODES:
                found[(entry["name"], mode, code)] = break_summary(folder, label, mode, code)
    return found


def _worst_margin(found, keys, what):
    margins = {}
    for key in keys:
        margin = found[key][0]
        if margin is None:
            raise StabError(f"{what}: the loop at code {key[2]} never crosses unity")
        margins[key] = margin
    return figures.worst_margin(margins)


def stab_figures(found):
    """The bench's figures, and text lines that say how each was taken."""
    values, notes = {}, []

    for name in ("tia", "bq1"):
        key, worst = _worst_margin(found, [(name, "dm", c) for c in CODES], f"{name} differential")
        values[f"{name}_pm_deg"] = worst
        notes.append(f"{name} differential loop: smallest margin {worst:.2f} deg at code {key[2]}")
    values["tia_loop_gain"] = min(found[("tia", "dm", c)][2] for c in CODES)

    crossing, peaks = {}, {}
    for name in ("tia", "bq1", "bq2"):
        for code in CODES:
            margin, peak_db, _ = found[(name, "cm", code)]
            peaks.setdefault(name, []).append(peak_db)
            if margin is not None:
                crossing[(name, code)] = margin
            elif peak_db > CM_PEAK_MAX_DB:
                raise StabError(f"{name} common-mode loop at code {code} peaks at {peak_db:.2f} dB "
                                f"without crossing unity, less than {-CM_PEAK_MAX_DB:g} dB below it")
    if not crossing:
        raise StabError("no common-mode loop crosses unity, so there is no margin to print")
    key, worst = figures.worst_margin(crossing)
    values["cm_pm_deg"] = worst
    notes.append(f"common-mode loops crossing unity: {', '.join(sorted({k[0] for k in crossing}))}; "
                 f"smallest margin {worst:.2f} deg ({key[0]}, code {key[1]})")
    for name in ("tia", "bq1", "bq2"):
        if not any(k[0] == name for k in crossing):
            values[f"cm_{name}_peak_db"] = max(peaks[name])
            notes.append(f"{name} common-mode loop never crosses unity, peak {max(peaks[name]):.2f} dB")

    rails = {}
    for name in ("vf", "vt"):
        key, rails[name] = _worst_margin(found, [(name, "se", c) for c in CODES], f"{name} regulator")
        values[f"{name}_pm_deg"] = rails[name]
    rail, worst = figures.worst_margin(rails)
    values["replica_pm_deg"] = worst
    notes.append(f"rail loops: smallest margin {worst:.2f} deg ({rail.upper()})")
    return values, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not pathlib.Path(folder).is_dir():
        print("stab_post: SIGNOFF_DIR does not name the run folder", file=sys.stderr)
        return 1
    try:
        values, notes = stab_figures(results(folder))
    except StabError as error:
        print(f"stab_post: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
