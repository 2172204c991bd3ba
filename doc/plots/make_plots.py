#!/usr/bin/env python3
# ============================================================================
# make_plots.py      datasheet curves from the plot bench runs
# ============================================================================
# The PNG files beside this script are generated from a run folder written by
# doc/plots/run_benches.py. A missing or unreadable run stops the script.
import argparse
import io
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import channel, pulse, spice  # noqa: E402
from measure import figures, target  # noqa: E402
from tester import procedure  # noqa: E402
from run_benches import HD3_LEVELS_MV, PULSE_CORNERS  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402
from PIL import Image  # noqa: E402

OUT  = pathlib.Path(__file__).resolve().parent
SIZE = (6.4, 4.0)
DPI  = 100

# Specification's limits
RT_MIN_DB, RT_MAX_DB  = 58.5, 61.5
BW_MIN_HZ, BW_MAX_HZ  = 230e6, 270e6
HD3_MAX_DBC           = -40.0
HD3_LEVEL_MV          = 150.0
NOISE_MAX_MV          = 0.8
AMP_MIN_MV, AMP_MAX_MV = 90.0, 110.0
SHAPE_MAX_PCT         = 3.0
PSR_MAX_DB            = 0.0

# Ideal target's group delay (architecture, section 2), checked against the
# script's own group delay before any curve is drawn
TARGET_DELAY_DC_S    = 1.47e-9
TARGET_DELAY_250M_S  = 1.40e-9

LIMIT  = dict(color="C3", ls="--", lw=1)
IDEAL  = dict(color="k", ls="--", lw=1)


class PlotError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
def printed(runs, label, *names):
    """Figures that one bench run printed, all of names required."""
    path = runs / f"{label}.out"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, run doc/plots/run_benches.py first")
    values = spice.values(path.read_text())
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)} printed")
    return values


def deck_code(deck, pattern):
    """The code named in a deck's title line."""
    if not deck.is_file():
        raise PlotError(f"{deck}: no such file")
    title = deck.read_text().split("\n", 1)[0]
    match = re.search(pattern, title)
    if not match:
        raise PlotError(f"{deck}: title '{title}' names no code")
    return int(match.group(1))


def checked_code(runs, label, deck, pattern):
    code = int(printed(runs, label, "code")["code"])
    if deck_code(deck, pattern) != code:
        raise PlotError(f"{deck} was not run at code {code}, which {label}.out prints: "
                        "the run folder holds runs of two different trims")
    return code


def bq2_source(deck):
    """Whether a deck took the drawn biquad's extracted netlist or its schematic."""
    text = deck.read_text()
    found = re.findall(r"(?m)^\.include\s+(\S*dg_bq2\.spice)\s*$", text)
    if len(found) != 1:
        raise PlotError(f"{deck}: {len(found)} includes of dg_bq2 where one is expected")
    schematic = pathlib.Path(found[0]).resolve() == (ROOT / "circuits" / "dg_bq2.spice").resolve()
    return "BQ2 schematic" if schematic else "BQ2 extracted"


def static_code(deck):
    """The filter code that a plain deck holds on c0 to c3."""
    bits = re.findall(r"(?m)^vc([0-3])\s+c[0-3]_s\s+0\s+(\{vddd\}|0)\s*$", deck.read_text())
    if sorted(int(bit) for bit, _ in bits) != [0, 1, 2, 3]:
        raise PlotError(f"{deck}: no static code on c0 to c3")
    return sum(1 << int(bit) for bit, level in bits if level != "0")


def conditions(corner):
    c = channel.CORNERS[corner]
    return f"{c['process']}, {c['temp']:g} C, {c['vdd']:.2f} V"


def run_line(bench, corner, code, bq2):
    return f"{bench}, {corner} ({conditions(corner)}), code {code}, {bq2}"


def frequency_axis(ax):
    ax.xaxis.set_major_formatter(ticker.EngFormatter(places=0, sep=""))
    ax.set_xlabel("frequency (Hz)")


def new_figure(rows=1, columns=1, **kwargs):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **kwargs)


def save(fig, name):
    # a palette of 256 colours keeps each file near a third of its RGBA size
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png")
    plt.close(fig)
    image = Image.open(buffer).convert("RGB").quantize(256)
    image.save(OUT / name, optimize=True)
    size = (OUT / name).stat().st_size / 1024
    print(f"{name}: {size:.0f} kB")


# ----------------------------------------------------------------------------
# Group delay
# ----------------------------------------------------------------------------
def group_delay_s(freq, response):
    try:
        return figures.group_delay_s(freq, response)
    except ValueError as error:
        raise PlotError(str(error)) from None


def check_group_delay(freq):
    delay = group_delay_s(freq, target.transfer(freq))
    for at_hz, expected in ((freq[0], TARGET_DELAY_DC_S), (250e6, TARGET_DELAY_250M_S)):
        found = np.interp(at_hz, freq, delay)
        if abs(found / expected - 1) > 0.01:
            raise PlotError(f"group delay of the target is {found * 1e9:.3f} ns at "
                            f"{at_hz / 1e6:g} MHz, not {expected * 1e9:.2f} ns")


# ----------------------------------------------------------------------------
# Transimpedance and group delay
# ----------------------------------------------------------------------------
def ac_plot(runs):
    folder = runs / "ac" / "typ"
    code = checked_code(runs, "ac_typ", folder / "ac.sp", r"ac at code (\d+)")
    values = printed(runs, "ac_typ", "rt_db", "bw_mhz")
    data = figures.read_wrdata(folder / "ac.txt")
    freq, vdiff = np.real(data["frequency"]), data["vdiff"]
    check_group_delay(freq)

    gain_db = 20 * np.log10(np.abs(vdiff))
    ideal = np.abs(vdiff[0]) * target.transfer(freq)
    f3 = figures.bandwidth_hz(freq, np.abs(vdiff))
    if abs(f3 / 1e6 - values["bw_mhz"]) > 0.05:
        raise PlotError(f"ac.txt gives f3 {f3 / 1e6:.2f} MHz where ac_typ.out prints "
                        f"{values['bw_mhz']:.2f} MHz")

    fig, (top, bottom) = new_figure(2, 1, sharex=True, gridspec_kw=dict(height_ratios=[3, 2]))
    top.semilogx(freq, 20 * np.log10(np.abs(ideal)), **IDEAL, label="fifth-order target, 250 MHz")
    top.semilogx(freq, gain_db, "C0", lw=1.5, label="channel")
    top.plot([10e6, 10e6], [RT_MIN_DB, RT_MAX_DB], color="C3", lw=3, solid_capstyle="butt",
             label=f"limits: {RT_MIN_DB:g} to {RT_MAX_DB:g} dBohm at 10 MHz,\n"
                   f"-3 dB point at {BW_MIN_HZ / 1e6:g} to {BW_MAX_HZ / 1e6:g} MHz")
    level_3db = gain_db[0] - 3.01
    top.plot([BW_MIN_HZ, BW_MAX_HZ], [level_3db, level_3db], color="C3", lw=3, solid_capstyle="butt")
    top.plot([f3], [level_3db], "ko", ms=4)
    top.annotate(f"f3 {f3 / 1e6:.1f} MHz", (f3, level_3db), xytext=(-70, -18),
                 textcoords="offset points", fontsize=8)
    top.set_ylabel("transimpedance (dBohm)")
    top.set_ylim(30, 64)
    top.legend(fontsize=7, loc="lower left")
    top.set_title(f"Transimpedance {values['rt_db']:.2f} dBohm at 10 MHz, f3 {f3 / 1e6:.1f} MHz\n"
                  + run_line("ac bench", "typ", code, bq2_source(folder / "ac.sp")), fontsize=9)

    bottom.semilogx(freq, group_delay_s(freq, ideal) * 1e9, **IDEAL)
    bottom.semilogx(freq, group_delay_s(freq, vdiff) * 1e9, "C0", lw=1.5)
    bottom.set_ylabel("group delay (ns)")
    frequency_axis(bottom)
    bottom.set_xlim(freq[0], freq[-1])
    bottom.set_ylim(0, 3)
    for ax in (top, bottom):
        ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    save(fig, "ac_typ.png")


# ----------------------------------------------------------------------------
# Output pulse at three corners
# ----------------------------------------------------------------------------
def pulse_plot(runs):
    grid = np.arange(0, pulse.STOP, 5e-12)
    _, points = pulse.stimulus()
    current = np.interp(grid, [p[0] for p in points], [p[1] for p in points])
    ideal = target.response(grid, current * 1e3)

    fig, ax = new_figure()
    ax.plot(grid * 1e9, ideal * 1e3, **IDEAL, label="fifth-order target, 60 dBohm, 250 MHz")
    sources = set()
    for index, corner in enumerate(("typ", *PULSE_CORNERS)):
        folder = runs / "pulse" / corner
        label = f"pulse_{corner}"
        code = checked_code(runs, label, folder / "pulse.sp", r"pulse at code (\d+)")
        error = printed(runs, label, "shape_err_pct")["shape_err_pct"]
        sources.add(bq2_source(folder / "pulse.sp"))
        data = figures.read_wrdata(folder / "pulse.txt")
        t, v = data["time"], data["vdiff"]
        v = v - np.interp(pulse.PULSE_START, t, v)
        ax.plot(t * 1e9, v * 1e3, f"C{index}", lw=1.3,
                label=f"{corner} ({conditions(corner)}), code {code}, shape error {error:.2f} %")
    if len(sources) != 1:
        raise PlotError("the pulse runs took BQ2 from different netlists")
    ax.axhline(0, color="0.6", lw=0.6)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("OUTP - OUTN (mV)")
    ax.set_xlim(1, 10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper right", title=f"shape error limit {SHAPE_MAX_PCT:g} %",
              title_fontsize=7)
    ax.set_title("Response to a 0.4 ns, 64 fC mixer current pulse\n"
                 f"pulse bench, each corner after its own trim, {sources.pop()}", fontsize=9)
    fig.tight_layout()
    save(fig, "pulse_corners.png")


# ----------------------------------------------------------------------------
# Test-mode sweep
# ----------------------------------------------------------------------------
def chosen_sweep(folder, code):
    """The trim sweep whose injector code is the picked code."""
    found = [deck for deck in sorted(folder.glob("trim*.sp"))
             if re.fullmatch(r"trim\d+\.sp", deck.name)
             and deck_code(deck, r"test-mode sweep, code_in (\d+)") == code]
    if not found:
        raise PlotError(f"{folder}: no sweep with the injector at code {code}")
    return found[-1]


def testmode_plot(runs):
    folder = runs / "testmode" / "typ"
    code = int(printed(runs, "testmode_typ", "code", "amp_mv")["code"])
    deck = chosen_sweep(folder, code)
    t, vdiff, strobe = procedure.read_capture(deck.with_suffix(".txt"))
    firings = procedure.analyse(t, vdiff, strobe)
    rises = procedure.strobe_rises(t, strobe)
    nominal = channel.nominal_peak_s()
    peak_times = np.array([f.peak_time for f in firings])
    pick = procedure.choose_code(peak_times, nominal)
    amplitude = firings[code].amplitude * 1e3

    fig, (left, right) = new_figure(1, 2, gridspec_kw=dict(width_ratios=[3, 2]))
    colours = plt.cm.viridis(np.linspace(0, 0.9, procedure.CODES))
    after = np.arange(0, 7e-9, 10e-12)
    for firing, start in zip(firings, rises):
        pulse_mv = (np.interp(start + after, t, vdiff) - np.interp(start, t, vdiff)) * 1e3
        chosen = firing.code == code
        left.plot(after * 1e9, pulse_mv,
                  color="C3" if chosen else colours[firing.code], lw=2 if chosen else 0.8,
                  zorder=3 if chosen else 2, label=f"code {code}, picked" if chosen else None)
    left.axhspan(AMP_MIN_MV, AMP_MAX_MV, color="C3", alpha=0.12, lw=0,
                 label=f"amplitude limits, {AMP_MIN_MV:g} to {AMP_MAX_MV:g} mV")
    left.set_xlabel("time from strobe rise (ns)")
    left.set_ylabel("OUTP - OUTN (mV)")
    left.set_xlim(0, 7)
    left.set_ylim(-5, 135)
    left.grid(alpha=0.3)
    left.legend(fontsize=7, loc="upper right")
    left.text(0.97, 0.66, "codes 0 (purple)\nto 15 (yellow)", transform=left.transAxes,
              ha="right", va="top", fontsize=7)

    right.plot(range(procedure.CODES), peak_times * 1e12, "o-", color="C0", ms=3, lw=1)
    right.plot([code], [peak_times[code] * 1e12], "o", color="C3", ms=7, mfc="none", mew=1.5)
    right.axhline(nominal * 1e12, **IDEAL, label=f"nominal {nominal * 1e12:.0f} ps")
    right.set_xlabel("trim code")
    right.set_ylabel("half maximum to peak (ps)")
    right.set_xticks(range(0, procedure.CODES, 3))
    right.grid(alpha=0.3)
    right.legend(fontsize=7, loc="upper left")

    note = "" if pick == code else f", this sweep alone picks {pick}"
    fig.suptitle(f"Test-mode sweep as the tester captures it: code {code} picked, "
                 f"{amplitude:.1f} mV{note}\n"
                 f"testmode bench, typ trim sweep at 27 C, 1.20 V, injector at code {code}, "
                 f"{bq2_source(deck)}", fontsize=9)
    fig.tight_layout()
    save(fig, "testmode_typ.png")


# ----------------------------------------------------------------------------
# HD3 against output level
# ----------------------------------------------------------------------------
def hd3_plot(runs):
    levels, hd3, codes, sources = [], [], set(), set()
    for level in HD3_LEVELS_MV:
        label = f"hd3_typ_{level:03d}mv"
        values = printed(runs, label, "code", "out_peak_mv", "hd3_dbc")
        deck = runs / f"hd3_{level:03d}mv" / "hd3" / "typ" / "hd3_1.sp"
        if deck_code(deck, r"hd3 at code (\d+)") != int(values["code"]):
            raise PlotError(f"{deck} was not run at the code that {label}.out prints")
        if abs(values["out_peak_mv"] / level - 1) > 0.05:
            raise PlotError(f"{label}: output {values['out_peak_mv']:.1f} mV, asked {level} mV")
        levels.append(values["out_peak_mv"])
        hd3.append(values["hd3_dbc"])
        codes.add(int(values["code"]))
        sources.add(bq2_source(deck))
    if len(codes) != 1 or len(sources) != 1:
        raise PlotError("the hd3 runs differ in code or in BQ2's netlist")
    if HD3_LEVEL_MV not in HD3_LEVELS_MV:
        raise PlotError(f"no run at the specification's {HD3_LEVEL_MV:g} mV")
    at_level = hd3[HD3_LEVELS_MV.index(HD3_LEVEL_MV)]

    fig, ax = new_figure()
    ax.plot(levels, hd3, "o-", color="C0", lw=1.5, ms=4, label="channel, 50 MHz")
    ax.axhline(HD3_MAX_DBC, **LIMIT, label=f"limit {HD3_MAX_DBC:g} dBc at {HD3_LEVEL_MV:g} mV")
    ax.axvline(HD3_LEVEL_MV, color="0.5", ls=":", lw=1)
    ax.plot([HD3_LEVEL_MV], [at_level], "o", color="C3", ms=7, mfc="none", mew=1.5)
    ax.annotate(f"{at_level:.1f} dBc at {HD3_LEVEL_MV:g} mV", (HD3_LEVEL_MV, at_level), xytext=(8, -14),
                textcoords="offset points", fontsize=8)
    ax.set_xlabel("output level (mV peak differential)")
    ax.set_ylabel("HD3 (dBc)")
    ax.set_xlim(0, 275)
    top = max(max(hd3), HD3_MAX_DBC) + 5
    ax.set_ylim(min(hd3) - 5, top)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper left")
    ax.set_title("Third harmonic at 50 MHz against output level\n"
                 + run_line("hd3 bench", "typ", codes.pop(), sources.pop()), fontsize=9)
    fig.tight_layout()
    save(fig, "hd3_typ.png")


# ----------------------------------------------------------------------------
# Output noise
# ----------------------------------------------------------------------------
def noise_plot(runs):
    folder = runs / "noise" / "typ"
    code = checked_code(runs, "noise_typ", folder / "noise.sp", r"noise at code (\d+)")
    vn_mv = printed(runs, "noise_typ", "vn_mv")["vn_mv"]
    data = figures.read_wrdata(folder / "noise.txt")
    freq, density = np.real(data["frequency"]), np.abs(np.real(data["density"]))
    total = figures.integrated_noise_vrms(freq, density, 1e6, 10e9) * 1e3
    if abs(total / vn_mv - 1) > 1e-3:
        raise PlotError(f"noise.txt integrates to {total:.4f} mV where noise_typ.out "
                        f"prints {vn_mv:.4f} mV")
    power = density ** 2
    cumulative = np.sqrt(np.concatenate(([0], np.cumsum(0.5 * (power[1:] + power[:-1])
                                                         * np.diff(freq))))) * 1e3

    fig, ax = new_figure()
    ax.semilogx(freq, density * 1e9, "C0", lw=1.5, label="density")
    ax.set_ylabel("output noise density (nV/sqrt(Hz))", color="C0")
    ax.set_xlim(freq[0], freq[-1])
    ax.set_ylim(0, None)
    ax.grid(alpha=0.3, which="both")
    other = ax.twinx()
    other.semilogx(freq, cumulative, "C1", lw=1.2, label="integrated from 1 MHz")
    other.axhline(NOISE_MAX_MV, **LIMIT, label=f"limit {NOISE_MAX_MV:g} mV rms")
    other.set_ylabel("integrated from 1 MHz (mV rms)", color="C1")
    other.set_ylim(0, 1.0)
    frequency_axis(ax)
    lines = ax.get_legend_handles_labels()
    more = other.get_legend_handles_labels()
    ax.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, loc="lower right",
              bbox_to_anchor=(1, 0.28))
    ax.set_title(f"Differential output noise, {vn_mv:.3f} mV rms from 1 MHz to 10 GHz "
                 "(.noise estimate, injector idle)\n"
                 + run_line("noise bench", "typ", code, bq2_source(folder / "noise.sp")),
                 fontsize=9)
    fig.tight_layout()
    save(fig, "noise_typ.png")


# ----------------------------------------------------------------------------
# Supply rejection of the rails
# ----------------------------------------------------------------------------
def psr_plot(runs):
    folder = runs / "psr" / "typ"
    log = runs / "psr_typ.out"
    if not log.is_file():
        raise PlotError(f"{log}: no such file, run doc/plots/run_benches.py first")
    values = {}
    for key in ("vf", "vt"):
        match = re.search(rf"(?m)^{key}_psr_db\s*=\s*(\S+)\s+at=\s*(\S+)\s*$", log.read_text())
        if not match:
            raise PlotError(f"{log}: no {key}_psr_db measured")
        values[f"{key}_psr_db"] = float(match.group(1))
    deck = folder / "run.sp"
    data = figures.read_wrdata(folder / "psr.txt")
    freq = np.real(data["frequency"])

    fig, ax = new_figure()
    for index, (rail, key) in enumerate((("VF", "vf"), ("VT", "vt"))):
        level = 20 * np.log10(np.abs(data[f"{key}_gain"]))
        worst = int(np.argmax(level))
        if abs(level[worst] - values[f"{key}_psr_db"]) > 0.01:
            raise PlotError(f"psr.txt peaks at {level[worst]:.2f} dB on {rail} where the "
                            f"deck measured {values[key + '_psr_db']:.2f} dB")
        ax.semilogx(freq, level, f"C{index}", lw=1.5,
                    label=f"{rail}/VDD, worst {level[worst]:.2f} dB at {freq[worst] / 1e6:.3g} MHz")
        ax.plot([freq[worst]], [level[worst]], "o", color=f"C{index}", ms=4)
    ax.axhline(PSR_MAX_DB, **LIMIT, label=f"limit {PSR_MAX_DB:g} dB")
    frequency_axis(ax)
    ax.set_ylabel("rail ripple over supply ripple (dB)")
    ax.set_xlim(freq[0], freq[-1])
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8, loc="lower right")
    code = static_code(deck)
    ax.set_title("Supply rejection of the rails, EN high, FIRE low\n"
                 + run_line("psr deck", "typ", code, bq2_source(deck)), fontsize=9)
    fig.tight_layout()
    save(fig, "psr_typ.png")


PLOTS = {"ac": ac_plot, "pulse": pulse_plot, "testmode": testmode_plot,
         "hd3": hd3_plot, "noise": noise_plot, "psr": psr_plot}


def main():
    parser = argparse.ArgumentParser(prog="doc/plots/make_plots.py")
    parser.add_argument("runs", type=pathlib.Path, help="run folder of doc/plots/run_benches.py")
    parser.add_argument("--only", choices=sorted(PLOTS), action="append")
    args = parser.parse_args()
    if not args.runs.is_dir():
        raise SystemExit(f"{args.runs}: no such folder")
    for name in args.only or PLOTS:
        try:
            PLOTS[name](args.runs.resolve())
        except (PlotError, ValueError) as error:
            raise SystemExit(f"{name} plot: {error}") from None


if __name__ == "__main__":
    main()
