#!/usr/bin/env python3
# ============================================================================
# pulse.py           output pulse against the target, and power
# ============================================================================
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import channel, spice  # noqa: E402
from measure import figures, target  # noqa: E402

# Mixer pulse: a 0.4 ns triangle of current, short against the 250 MHz band.
# Its 64 fC give an output peak near 47 mV on the ideal target at 60 dBohm.
PULSE_START = 2e-9
PULSE_WIDTH = 0.4e-9
PULSE_PEAK = 0.32e-3
STOP = 14e-9


def stimulus():
    t0, half = PULSE_START, PULSE_WIDTH / 2
    points = [(0, 0), (t0, 0), (t0 + half, PULSE_PEAK), (t0 + 2 * half, 0), (STOP, 0)]
    pwl = " ".join(f"{t * 1e9:.4f}n {i * 1e6:.3f}u" for t, i in points)
    return f"iin inn inp pwl({pwl})", points


def main():
    ctx, trim = channel.start("pulse")
    source, points = stimulus()
    analysis = f"""save v(outp) v(outn) i(vdd)
tran 5p {STOP * 1e9:.1f}n 0 20p
let vdiff = v(outp) - v(outn)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata pulse.txt vdiff idd"""
    deck = channel.static_deck(ctx, trim["code"], analysis, source,
                               f"pulse at code {trim['code']}")
    channel.run_static(ctx, deck, "pulse")
    data = figures.read_wrdata(ctx.folder / "pulse.txt")
    t, vdiff, idd = data["time"], data["vdiff"], data["idd"]

    # target: the ideal cascade driven by the same current, 1 kohm
    grid = np.arange(0, STOP, 5e-12)
    current = np.interp(grid, [p[0] for p in points], [p[1] for p in points])
    ideal = target.response(grid, current * 1e3)
    baseline = np.interp(PULSE_START, t, vdiff)

    power = float(np.mean(np.interp(grid, t, idd))) * ctx.vdd
    print(f"corner {ctx.corner}: {ctx.temp} C, {ctx.vdd} V; trim at 27 C, 1.20 V")
    print(f"output peak {np.max(vdiff - baseline) * 1e3:.1f} mV, target peak {np.max(ideal) * 1e3:.1f} mV")
    ctx.report(code=trim["code"],
               shape_err_pct=figures.shape_error_pct(t, vdiff - baseline, grid, ideal),
               p_mw=power * 1e3)


if __name__ == "__main__":
    main()
