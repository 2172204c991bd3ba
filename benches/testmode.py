#!/usr/bin/env python3
# ============================================================================
# testmode.py        test-mode sweep, amplitude and monotonic peak time
# ============================================================================
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import channel  # noqa: E402
from measure import figures  # noqa: E402
from tester import procedure  # noqa: E402

# Nodes printed for the design review: TIA outputs and injector plates
EXTRA = "v(xdut.tp) v(xdut.tn) v(xdut.xcore.xinj.swp) v(xdut.xcore.xinj.bpp) v(fire) v(vinj)"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args()
    ctx = channel.Context("testmode", args.corner)

    # The trim sweeps at 27 C and 1.20 V for the corner's process. The tester
    # then reads one sweep at the corner's own supply and temperature with
    # the picked code held, which at 27 C and 1.20 V is the trim's own sweep.
    at_trim = channel.at_trim_conditions(ctx)
    trim = channel.trim(ctx, extra_save=EXTRA if at_trim else "")
    code = trim["code"]
    print(f"corner {ctx.corner}: trim at 27 C, 1.20 V; injector code = filter code = {code} "
          f"after {trim['sweeps']} sweeps")
    print(f"nominal peak time {trim['nominal'] * 1e12:.1f} ps")
    if at_trim:
        sweep, extra = trim, ctx.folder / "trim_extra.txt"
    else:
        print("  code  peak time (ps)  amplitude (mV), trim sweep")
        for f in trim["firings"]:
            print(f"  {f.code:4d}  {f.peak_time * 1e12:14.1f}  {f.amplitude * 1e3:14.1f}")
        sweep, extra = channel.corner_sweep(ctx, trim, extra_save=EXTRA), ctx.folder / "corner_extra.txt"
    firings = sweep["firings"]
    peak_times = [f.peak_time for f in firings]
    print(f"sweep read by the tester: {ctx.temp:g} C, {ctx.vdd:g} V, code_in {code}")
    print("  code  peak time (ps)  amplitude (mV)")
    for f in firings:
        print(f"  {f.code:4d}  {f.peak_time * 1e12:14.1f}  {f.amplitude * 1e3:14.1f}")

    # TIA outputs and plate voltages in the selected slot
    data = figures.read_wrdata(extra)
    t = data["time"]
    strobe_rises = procedure.strobe_rises(sweep["t"], sweep["strobe"])
    fire_time = strobe_rises[code]
    window = (t > fire_time) & (t < fire_time + 8e-9)
    tp, tn = data["v(xdut.tp)"], data["v(xdut.tn)"]
    cm = 0.5 * (tp + tn)
    diff = tp - tn
    before = np.interp(fire_time, t, diff)
    cm_before = np.interp(fire_time, t, cm)
    print(f"TIA output in slot {code}: differential swing {np.max(np.abs(diff[window] - before)) * 1e3:.1f} mV, "
          f"common-mode swing {np.max(np.abs(cm[window] - cm_before)) * 1e3:.1f} mV")
    # The switch must pass all of VINJ; the plate behind the feed rppd then
    # charges with its own 1 ns time constant, which shapes the pulse
    fire = data["v(fire)"]
    fire_rise = t[np.argmax((t > fire_time - 1e-9) & (fire > 0.5 * np.max(fire)))]
    for node, label in (("v(xdut.xcore.xinj.swp)", "INP switch node"), ("v(xdut.xcore.xinj.bpp)", "INP plate")):
        for delay in (0.2e-9, 1.3e-9):
            share = np.interp(fire_rise + delay, t, data[node]) / channel.VINJ
            local = np.interp(fire_rise + delay, t, data[node]) / np.interp(fire_rise + delay, t, data["v(vinj)"])
            print(f"{label} at FIRE + {delay * 1e9:.1f} ns: {share:.3f} of {channel.VINJ:.2f} V, "
                  f"{local:.3f} of the VINJ pin")

    ctx.report(code=code,
               amp_mv=firings[code].amplitude * 1e3,
               step_min_ps=procedure.step_min(peak_times) * 1e12)


if __name__ == "__main__":
    main()
