#!/usr/bin/env python3
# ============================================================================
# make_plots.py      datasheet curves from the typ bench runs
# ============================================================================
# Draws the PNG files beside it from the output of `make pulse` and
# `python3 benches/ac.py`, both at the typical corner, and fails if either
# output is missing. The PNG files are generated; this script is their source.
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import pulse  # noqa: E402
from measure import figures, target  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = ROOT / "build" / "benches"
OUT = pathlib.Path(__file__).resolve().parent


def pulse_plot():
    data = figures.read_wrdata(RUNS / "pulse" / "typ" / "pulse.txt")
    t, v = data["time"], data["vdiff"]
    grid = np.arange(0, pulse.STOP, 5e-12)
    _, points = pulse.stimulus()
    current = np.interp(grid, [p[0] for p in points], [p[1] for p in points])
    ideal = target.response(grid, current * 1e3)
    v = v - np.interp(pulse.PULSE_START, t, v)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(grid * 1e9, ideal * 1e3, "k--", lw=1, label="fifth-order target, 60 dBohm")
    ax.plot(t * 1e9, v * 1e3, "C0", lw=1.5, label="channel, BQ2 extracted, typ")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("OUTP - OUTN (mV)")
    ax.set_xlim(1, 10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title("Response to a 0.4 ns mixer current pulse", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "pulse_typ.png")


def ac_plot():
    data = figures.read_wrdata(RUNS / "ac" / "typ" / "ac.txt")
    freq, v = np.real(data["frequency"]), data["vdiff"]
    gain = 20 * np.log10(np.abs(v))
    ideal = 60 + 20 * np.log10(np.abs(target.transfer(freq)))
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.semilogx(freq / 1e6, ideal, "k--", lw=1, label="fifth-order target, 60 dBohm")
    ax.semilogx(freq / 1e6, gain, "C0", lw=1.5, label="channel, BQ2 extracted, typ")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("transimpedance (dBohm)")
    ax.set_xlim(10, 3000)
    ax.set_ylim(20, 65)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    ax.set_title("Transimpedance at the trimmed code", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "ac_typ.png")


if __name__ == "__main__":
    pulse_plot()
    ac_plot()
