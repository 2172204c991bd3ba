#!/usr/bin/env python3
# ============================================================================
# hd3.py             third harmonic at 50 MHz, 150 mV peak output
# ============================================================================
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import channel, spice  # noqa: E402
from measure import figures  # noqa: E402

F0 = 50e6
TARGET_PEAK = 0.150
CYCLES = 4
SETTLE = 2
RUNS = 2          # the second run corrects the drive for the measured gain


def main():
    parser = argparse.ArgumentParser(prog="benches/hd3.py")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--code", type=int, help="skip the trim (design work only)")
    parser.add_argument("--level", type=float, default=TARGET_PEAK * 1e3,
                        help="output peak in mV differential (design work only)")
    args = parser.parse_args()
    ctx = channel.Context("hd3", args.corner)
    if ctx.inside and args.level != TARGET_PEAK * 1e3:
        raise spice.SimulationError("another output level is for design work, not for sign-off")
    if not 0 < args.level < 1000:
        raise SystemExit(f"hd3: output level {args.level} mV is outside 0 to 1000 mV")
    trim = channel.trim_or_code(ctx, args.code)

    level = args.level / 1e3
    drive = level / 1e3
    stop = (SETTLE + CYCLES) / F0
    for run in range(RUNS):
        analysis = f"""save v(outp) v(outn)
tran 10p {stop * 1e9:.1f}n 0 40p
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt vdiff"""
        source = f"iin inn inp sin(0 {drive * 1e6:.3f}u {F0 / 1e6:.0f}meg)"
        deck = channel.static_deck(ctx, trim["code"], analysis, source,
                                   f"hd3 at code {trim['code']}")
        channel.run_static(ctx, deck, f"hd3_{run}")
        data = figures.read_wrdata(ctx.folder / "hd3.txt")
        t, vdiff = data["time"], data["vdiff"]
        peak = figures.fundamental_peak(t, vdiff, F0, CYCLES)
        drive *= level / peak

    print(f"corner {ctx.corner}: {ctx.temp} C, {ctx.vdd} V; trim at 27 C, 1.20 V")
    print(f"fundamental {peak * 1e3:.1f} mV peak differential")
    ctx.report(code=trim["code"],
               out_peak_mv=peak * 1e3,
               hd3_dbc=figures.hd3_dbc(t, vdiff, F0, CYCLES))


if __name__ == "__main__":
    main()
