#!/usr/bin/env python3
# ============================================================================
# bq2.py             closed-loop biquad alone at codes 0, 7 and 15
# ============================================================================
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import channel, spice  # noqa: E402
from measure import biquad, figures  # noqa: E402

CODES = (0, 7, 15)
SWEEP = "ac dec 40 10meg 3g"
FIT_SPAN = 2.0           # fit band over the code's target f0

def section(f4="b2", f7="b2"):
    """Replica, mixer model, TIA, BQ2 and BQ1 joined as in dg_core, with
    BQ2's inner and outer feedback inputs on the nets f4 and f7."""
    return f"""* supplies
vdd vdd_s 0 {{vdd}}
rdd vdd_s vdd 0.1
ven en_s 0 {{vdd}}
ren en_s en 200

* rails, TIA, BQ2 and the BQ1 that loads it
xrep en vf vt gf gf gt gt vdd 0 dg_replica
xtia inp inn tp tn tp tn vt 0 dg_tia
* crossed as in dg_core
xbq2 tn tp b2p b2n {f4}p {f4}n {f7}p {f7}n c0 c1 c2 c3 vf 0 dg_bq2
xbq1 b2p b2n b1p b1n b1p b1n c0 c1 c2 c3 vf 0 dg_bq1

* wire loads of dg_core
cwtp  tp  0 10f
cwtn  tn  0 10f
cwb2p b2p 0 10f
cwb2n b2n 0 10f
cwb1p b1p 0 10f
cwb1n b1n 0 10f
cwvf  vf  0 20f
cwvt  vt  0 20f
cwc0  c0  0 15f
cwc1  c1  0 15f
cwc2  c2  0 15f
cwc3  c3  0 15f
"""


def deck(ctx, cells, code, analysis, title, body=None, nodeset="", drive=True):
    # Gmin stepping never reaches the regulated rails and costs 15 s, so a
    # deck without a nodeset goes straight to source stepping
    options = "method=gear reltol=1e-4" + ("" if nodeset else " gminsteps=0")
    return f"""* {title}
{ctx.header}{cells}{ctx.corner_params()}
{channel.code_sources('c', code)}{channel.mixer('iin inn inp dc 0' + (' ac 1' if drive else ''))}
{body if body is not None else section()}
{nodeset}.options {options}
.control
{analysis}
.endc
.end
"""


def operating_point(ctx, cells, body=None, name="op"):
    """A .nodeset of the operating point at code 7. With it every later run
    converges by plain Newton instead of source stepping."""
    channel.run_static(ctx, deck(ctx, cells, biquad.NOMINAL_CODE,
                                 "op\nprint all > opdump.txt", f"{name} at the corner", body),
                       name)
    return channel._nodeset(ctx.folder / "opdump.txt")


def response(ctx, cells, code, nodeset):
    analysis = f"""{SWEEP}
let h = (v(b2p) - v(b2n)) / (v(tn) - v(tp))
set wr_singlescale
set wr_vecnames
wrdata bq2_{code}.txt h"""
    name = f"bq2_{code}"
    spice.run(deck(ctx, cells, code, analysis, f"BQ2 alone at code {code}",
                   nodeset=nodeset), ctx.folder, name)
    data = figures.read_wrdata(ctx.folder / f"{name}.txt")
    return np.real(data["frequency"]), data["h"]


def main():
    parser = argparse.ArgumentParser(prog="benches/bq2.py")
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args()
    ctx = channel.Context("bq2", args.corner)
    cells = ctx.cells

    # The corner moves every section alike through gm/C, and the trim takes
    # that out; BQ2's own error is what is left against BQ1 and the real pole
    # of the same channel at the same corner.
    scale = channel.corner_scale(channel.section_fits(ctx, biquad.NOMINAL_CODE))

    nodeset = operating_point(ctx, cells)
    f0s, qs, targets = {}, {}, {}
    for code in CODES:
        freq, h = response(ctx, cells, code, nodeset)
        target = biquad.f0_target_hz(code, scale)
        f0, q, gain = biquad.fit_pair(freq, h, FIT_SPAN * target)
        key = f"code{code}"
        f0s[key], qs[key], targets[key] = f0, q, target
        ctx.report(**{f"f0_{key}_mhz": f0 / 1e6, f"q_{key}": q, f"gain_{key}": gain,
                      f"f0_target_{key}_mhz": target / 1e6})

    q_code, q_err = biquad.worst_error_pct(qs, {key: biquad.BQ2_Q for key in qs})
    f0_code, f0_err = biquad.worst_error_pct(f0s, targets)
    print(f"corner {ctx.corner}: {ctx.temp} C, {ctx.vdd} V; no trim; "
          f"worst Q at {q_code}, worst f0 at {f0_code}")
    ctx.report(scale=scale, q_err_pct=q_err, f0_err_pct=f0_err)


if __name__ == "__main__":
    main()
