#!/usr/bin/env python3
# ============================================================================
# model_records.py   model records too long for CI
# ============================================================================
import datetime
import math
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import channel, spice  # noqa: E402
from benches import model as bench  # noqa: E402
from measure import biquad, figures  # noqa: E402
from model import channel as model  # noqa: E402

RECORD = spice.ROOT / "doc" / "model.md"
CODE = channel.NOMINAL_CODE
LEVELS_MV = (50, 100, 150, 200, 250, 300)
CELL_POLES = (1e9, 40, 20, 13.6, 10, 7)


# ----------------------------------------------------------------------------
# Arrays at every code
# ----------------------------------------------------------------------------

def array_deck(ctx):
    """The five filter arrays and the injector's, driven from 1 V ac at each
    of the 16 codes, the code lines moved by alter between runs."""
    lines = ["* arrays at every code", ctx.header + ctx.cells + bench.drawn_copies(ctx)
             + ctx.corner_params(),
             "* top plates at the cells' trip point at typ (0.456 V in the fixtures)",
             "vm md 0 0.456"]
    for bit in range(4):
        lines.append(f"vc{bit} c{bit} 0 0")
    for name, block, instance in bench.ARRAYS + (("inj", "dg_injector", "xap"),):
        bank = bench.device(block, instance, "dg_capbank")
        if block == "dg_bq2":
            bank = bank.replace("dg_capbank", "dg_capbank_drawn", 1)
        lines.append(f"va{name} a{name} md dc 0 ac 1\nxa{name} a{name} 0 c0 c1 c2 c3 0 {bank}")
    control = ["set wr_singlescale", "set wr_vecnames"]
    currents = " ".join(f"i(va{name})" for name, _, _ in bench.ARRAYS) + " i(vainj)"
    for code in range(16):
        for bit in range(4):
            control.append(f"alter vc{bit} = {ctx.vddd if (code >> bit) & 1 else 0}")
        control += [f"ac lin 1 {bench.LOW_HZ:.0f} {bench.LOW_HZ:.0f}",
                    f"wrdata arrays_{code}.txt {currents}"]
    lines.append(".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "\n".join(lines)


def arrays_at_codes(ctx):
    spice.run(array_deck(ctx), ctx.folder, "arrays")
    w = 2 * math.pi * bench.LOW_HZ
    out = []
    for code in range(16):
        data = figures.read_wrdata(ctx.folder / f"arrays_{code}.txt")
        values = {f"arr_{name}": -data[f"i(va{name})"][0].imag / w for name, _, _ in bench.ARRAYS}
        values["inj_c"] = -data["i(vainj)"][0].imag / w
        out.append(values)
    return out


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def pair_fits(p, code):
    freq = model.sweep(1e6, 5e9, 40)
    scale = biquad.code_fraction(biquad.NOMINAL_CODE) / biquad.code_fraction(code)
    out = {}
    for name, target in (("bq2", biquad.BQ2_F0_HZ), ("bq1", channel.BQ1_F0_HZ)):
        out[name] = figures.fit_pair_magnitude(freq, model.section_response(p, name, freq),
                                               2.5 * target * scale)
    return out


def codes_table(p, arrays):
    rows = ["| Code | f3 (MHz) | BQ2 f0 (MHz) | BQ2 Q | BQ1 f0 (MHz) | BQ1 Q | Peak time (ps) | Peak (mV) |",
            "|---|---|---|---|---|---|---|---|"]
    for code, values in enumerate(arrays):
        q = {**p, **values}
        fits = pair_fits(q, code)
        peak_s, peak_v = model.peak_time(q, v_inj=channel.VINJ)
        rows.append(f"| {code} | {model.bandwidth(q) / 1e6:.1f} | {fits['bq2'][0] / 1e6:.1f} | "
                    f"{fits['bq2'][1]:.3f} | {fits['bq1'][0] / 1e6:.1f} | {fits['bq1'][1]:.3f} | "
                    f"{peak_s * 1e12:.1f} | {peak_v * 1e3:.1f} |")
    return rows


def linearity_table(p):
    sections = list(model.SECTIONS)
    rows = ["| Output (mV peak) | HD3 (dBc) | " + " | ".join(sections) + " |",
            "|---|---|" + "---|" * len(sections)]
    for level in LEVELS_MV:
        total, shares = model.hd3(p, out_peak=level / 1e3)
        cells = [f"{model.db(shares[s]):.1f}" if shares[s] > 0 else "" for s in sections]
        rows.append(f"| {level} | {model.db(total):.1f} | " + " | ".join(cells) + " |")
    return rows


def noise_table(p):
    freq = np.array([1e6, 10e6, 100e6, 250e6, 500e6, 1e9, 3e9, 10e9])
    total, shares = model.noise_density(p, freq)
    names = list(shares)
    rows = ["| Frequency (MHz) | Density (nV/rtHz) | " + " | ".join(names) + " |",
            "|---|---|" + "---|" * len(names)]
    for k, f in enumerate(freq):
        cells = [f"{shares[n][k] / total[k] * 100:.0f} %" for n in names]
        rows.append(f"| {f / 1e6:g} | {math.sqrt(total[k]) * 1e9:.2f} | " + " | ".join(cells) + " |")
    long_vn, _ = model.integrated_noise(p, 1e3, 100e9, 40)
    vn, _ = model.integrated_noise(p)
    return rows, vn, long_vn


def excess_phase_table(p):
    f0, rows = model.q_against_excess_phase(p, CELL_POLES)
    actual = p["drawn_wc"] / (2 * math.pi * f0)
    _, measured = model.q_against_excess_phase(p, (actual,))
    out = ["| Cell pole over f0 | BQ2 closed loop, Q | Plain loop, Q |", "|---|---|---|"]
    for ratio, q_closed, q_plain in rows + measured:
        label = "none" if ratio >= 1e6 else f"{ratio:.1f}"
        if (ratio, q_closed, q_plain) == measured[0]:
            label += " (the drawn unit)"
        out.append(f"| {label} | {q_closed:.3f} | {q_plain:.3f} |")
    return f0, out


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main():
    ctx = channel.Context("model_records", "typ")
    p = bench.block_parameters(ctx, CODE)
    arrays = arrays_at_codes(ctx)
    f0, excess = excess_phase_table(p)
    noise, vn, long_vn = noise_table(p)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = [
        "# Model records",
        "",
        f"Written by `make model-records` (benches/model_records.py) on commit {commit()}, "
        f"{stamp}. Every figure comes from the model, with its block parameters taken by the "
        f"model bench's fixtures at typ (tt, 27 C, 1.20 V) and code {CODE}, and the arrays "
        "measured alone at each code. None of it is a transistor figure of the channel.",
        "",
        "## 1 Trim codes",
        "",
        "The table gives the model's bandwidth, its pole pairs (fitted by magnitude as the "
        "channel benches fit them) and the test pulse as the tester reads it, at every code. "
        "The injector sits at the same code, as it does once the trim agrees, and its plates "
        "step by VINJ (0.30 V) at once, so the pulse leaves out the plate drivers and "
        f"switches. The nominal peak time is {channel.nominal_peak_s() * 1e12:.1f} ps.",
        "",
        *codes_table(p, arrays),
        "",
        "## 2 Linearity against level",
        "",
        "The table gives HD3 at 50 MHz against the differential output level, in total and by "
        "section. The cells' cubic terms are static, so the gain that rail ripple at 100 MHz "
        "modulates is not in these figures.",
        "",
        *linearity_table(p),
        "",
        "## 3 Output noise",
        "",
        f"The integrated output noise is {vn * 1e3:.3f} mV rms from 1 MHz to 10 GHz and "
        f"{long_vn * 1e3:.3f} mV rms from 1 kHz to 100 GHz. The model has no flicker noise. "
        "The table gives the density and each section's share of it.",
        "",
        *noise,
        "",
        "## 4 BQ2's Q against excess phase",
        "",
        f"BQ2 as built, with its X node and outer loop, is set against a plain two-integrator "
        f"loop with the same f0 ({f0 / 1e6:.0f} MHz here, lag-free) and the same lag-free Q. "
        "Every cell lags by one pole at the ratio given.",
        "",
        *excess,
        "",
    ]
    RECORD.write_text("\n".join(text))
    print(f"written {RECORD}")


if __name__ == "__main__":
    main()
