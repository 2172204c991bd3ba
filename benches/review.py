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
    fits = channel.section_fits(ctx, code)
    print(f"code {code:2d}: TIA {20 * np.log10(fits['tia_ohm']):.2f} dBohm, "
          f"-3 dB at {fits['tia_f3_hz'] / 1e6:.0f} MHz")
    for name in ("bq2", "bq1"):
        print(f"code {code:2d}: {name.upper()} f0 {fits[name + '_f0_hz'] / 1e6:6.1f} MHz, "
              f"Q {fits[name + '_q']:.3f}, DC gain {fits[name + '_gain']:.3f}")
    print(f"code {code:2d}: RPOLE {fits['rpole_hz'] / 1e6:6.1f} MHz, DC gain {fits['rpole_gain']:.3f}")
    print(f"code {code:2d}: channel {fits['rt_db']:.2f} dBohm, f3 {fits['f3_hz'] / 1e6:.1f} MHz, "
          "ratios " + " ".join(f"{r:.3f}" for r in fits["ratios"]) + " (target 1.411 1.991 2.606)")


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
