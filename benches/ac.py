#!/usr/bin/env python3
# ============================================================================
# ac.py              transimpedance, bandwidth and shape after the trim
# ============================================================================
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import channel, spice  # noqa: E402
from measure import figures  # noqa: E402

ANALYSIS = """op
let offset = v(outp) - v(outn)
print offset
ac dec 40 1meg 3g
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt vdiff"""


def run(ctx, code, name, conditions):
    deck = channel.static_deck(ctx, code, ANALYSIS.format(name=name), "iin inn inp dc 0 ac 1",
                               f"ac at code {code}")
    # the landing is taken where the trim was searched
    deck = deck.replace(ctx.corner_params(), conditions, 1)
    log = channel.run_static(ctx, deck, name)
    offset = spice.values(log).get("offset")
    if offset is None:
        raise spice.SimulationError(f"{name}: no output offset printed")
    data = figures.read_wrdata(ctx.folder / f"{name}.txt")
    return np.real(data["frequency"]), data["vdiff"], offset


def main():
    ctx, trim = channel.start("ac")
    code = trim["code"]
    freq, vdiff, offset = run(ctx, code, "ac", ctx.corner_params())
    magnitude = np.abs(vdiff)
    ratios = figures.shape_ratios(freq, magnitude)
    trim_freq, trim_vdiff, _ = run(ctx, code, "ac_trim", ctx.trim_params())

    print(f"corner {ctx.corner}: {ctx.temp} C, {ctx.vdd} V; trim at 27 C, 1.20 V")
    print("-6, -12 and -20 dB over -3 dB: target 1.411, 1.991, 2.606")
    ctx.report(code=code,
               rt_db=figures.transimpedance_db(freq, vdiff, 1.0, 10e6),
               bw_mhz=figures.bandwidth_hz(freq, magnitude) / 1e6,
               r6=ratios[0], r12=ratios[1], r20=ratios[2],
               landing_mhz=figures.bandwidth_hz(trim_freq, np.abs(trim_vdiff)) / 1e6,
               offset_mv=offset * 1e3)


if __name__ == "__main__":
    main()
