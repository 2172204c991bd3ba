#!/usr/bin/env python3
# ============================================================================
# review.py          design-review runs outside sign-off
# ============================================================================
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import channel, spice  # noqa: E402
from measure import figures  # noqa: E402
from tester import procedure  # noqa: E402

SWEEP_CODE = 7
FIRING_DELAY_PS = 300
R7_CODES = (0, 7, 15)


def sweep(ctx, name, **kwargs):
    (t, vdiff, strobe), _ = channel.run_sweep(ctx, SWEEP_CODE, name, **kwargs)
    firings = procedure.analyse(t, vdiff, strobe)
    pick = procedure.choose_code([f.peak_time for f in firings], channel.nominal_peak_s())
    return firings, pick


def charge_and_delay(ctx):
    full, pick_full = sweep(ctx, "vinj_full")
    half, _ = sweep(ctx, "vinj_half", vinj=channel.VINJ / 2)
    ratios = [h.amplitude / f.amplitude for f, h in zip(full, half)]
    worst = max(ratios, key=lambda r: abs(r - 0.5))
    print(f"R3: amplitude at half VINJ over full VINJ, 16 codes: {min(ratios):.4f} to "
          f"{max(ratios):.4f} (must be 0.5 within 2 %: {'met' if abs(worst / 0.5 - 1) <= 0.02 else 'missed'})")

    delayed, pick_delayed = sweep(ctx, "fire_delayed", firing_delay_ps=FIRING_DELAY_PS,
                                  extra_save="v(fire_seq) v(fire)")
    data = figures.read_wrdata(ctx.folder / f"trim_extra_{SWEEP_CODE}.txt")
    t = data["time"]
    crossings = [t[np.argmax((t > 20e-9) & (data[node] > 0.6))] for node in ("v(fire_seq)", "v(fire)")]
    added = crossings[1] - crossings[0]
    shift = np.mean([d.t_half - f.t_half for f, d in zip(full, delayed)])
    print(f"R5: pick without delay {pick_full}, with {added * 1e12:.0f} ps added on the firing path "
          f"{pick_delayed} ({'same' if pick_full == pick_delayed else 'different'}); "
          f"pulses moved by {shift * 1e12:.0f} ps")


def sections(ctx, code):
    """Each section's own response inside the channel at one code, and the
    channel's shape ratios."""
    analysis = """ac dec 40 1meg 5g
let tia = v(xdut.tn) - v(xdut.tp)
let hbq2 = (v(xdut.b2p) - v(xdut.b2n)) / (v(xdut.tn) - v(xdut.tp))
let hbq1 = (v(xdut.b1p) - v(xdut.b1n)) / (v(xdut.b2p) - v(xdut.b2n))
let hrp = (v(outp) - v(outn)) / (v(xdut.b1p) - v(xdut.b1n))
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata sections.txt tia hbq2 hbq1 hrp vdiff"""
    deck = channel.static_deck(ctx, code, analysis, "iin inn inp dc 0 ac 1",
                               f"sections at code {code}")
    channel.run_static(ctx, deck, f"sections_{code}")
    data = figures.read_wrdata(ctx.folder / "sections.txt")
    freq = np.real(data["frequency"])
    tia = data["tia"]
    pole, rt = figures.fit_real_pole(freq, tia, 0.4e9)
    print(f"code {code:2d}: TIA {20 * np.log10(abs(tia[0])):.2f} dBohm, "
          f"-3 dB at {figures.bandwidth_hz(freq, np.abs(tia)) / 1e6:.0f} MHz, "
          f"real-pole fit {pole / 1e6:.0f} MHz")
    for name, label, f_max in (("hbq2", "BQ2", 1.2e9), ("hbq1", "BQ1", 0.9e9)):
        f0, q, gain = figures.fit_biquad(freq, data[name], f_max)
        print(f"code {code:2d}: {label} f0 {f0 / 1e6:6.1f} MHz, Q {q:.3f}, DC gain {gain:.3f}")
    pole, gain = figures.fit_real_pole(freq, data["hrp"], 0.8e9)
    print(f"code {code:2d}: RPOLE {pole / 1e6:6.1f} MHz, DC gain {gain:.3f}")
    vdiff = np.abs(data["vdiff"])
    ratios = figures.shape_ratios(freq, vdiff)
    print(f"code {code:2d}: channel {20 * np.log10(vdiff[0]):.2f} dBohm, "
          f"f3 {figures.bandwidth_hz(freq, vdiff) / 1e6:.1f} MHz, ratios "
          + " ".join(f"{r:.3f}" for r in ratios) + " (target 1.411 1.991 2.606)")


def hd3_sections(ctx, code=7, drive=150e-6, f0=50e6):
    """HD3 at every section output for one drive, to find the block that makes it."""
    nodes = {"TIA": "xdut.tp xdut.tn", "BQ2": "xdut.b2p xdut.b2n",
             "BQ1": "xdut.b1p xdut.b1n", "channel": "outp outn"}
    lets = "\n".join(f"let {name.lower()} = v({pair.split()[0]}) - v({pair.split()[1]})"
                      for name, pair in nodes.items())
    saves = " ".join(f"v({node})" for pair in nodes.values() for node in pair.split())
    analysis = f"""save {saves}
tran 10p 120n 0 40p
{lets}
set wr_singlescale
set wr_vecnames
wrdata sections.txt {' '.join(name.lower() for name in nodes)}"""
    deck = channel.static_deck(ctx, code, analysis,
                               f"iin inn inp sin(0 {drive * 1e6:.1f}u {f0 / 1e6:.0f}meg)",
                               f"hd3 by section at code {code}")
    channel.run_static(ctx, deck, "sections")
    data = figures.read_wrdata(ctx.folder / "sections.txt")
    for name in nodes:
        t, v = data["time"], data[name.lower()]
        amplitude = figures.fundamental_peak(t, v, f0, 4)
        print(f"HD3 at the {name} output, code {code}, {drive * 1e6:.0f} uA at {f0 / 1e6:.0f} MHz: "
              f"{amplitude * 1e3:.1f} mV, {figures.hd3_dbc(t, v, f0, 4):.1f} dBc")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args()
    ctx = channel.Context("review", args.corner)
    print(f"review runs at {ctx.corner}; sweeps at 27 C and 1.20 V with injector code {SWEEP_CODE}")
    for code in R7_CODES:
        sections(ctx, code)
    hd3_sections(ctx)
    charge_and_delay(ctx)


if __name__ == "__main__":
    main()
