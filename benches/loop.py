#!/usr/bin/env python3
# ============================================================================
# loop.py            loop breaks of the closed-loop biquad
# ============================================================================
import argparse
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import bq2, channel, spice  # noqa: E402
from measure import figures, loops  # noqa: E402

SWEEP = "ac dec 40 1meg 20g"
ALONE_CODES = (0, 15)
ALONE_CELLS = ["dg_gm", "dg_cm", "dg_capbank", "dg_tia", "dg_replica", "dg_bq2", "dg_bq1"]

# Each break is a differential 0 V probe from BQ2's output (the return side)
# to the feedback inputs it names, with a current injected into the output.
# The other feedback inputs stay joined to the output, or for the inner
# break are held at its DC level and grounded for ac, which opens the outer
# loop. "all" joins f4 and f7 and breaks them together, ahead of both.
BREAKS = ("inner", "outer", "all")


def break_lines(kind):
    lines = [f"* {kind} break"]
    probed = "f7" if kind == "outer" else "f4"
    for side, phase in (("p", 0), ("n", 180)):
        lines.append(f"vpr{side} {probed}{side} b2{side} dc 0 ac 0 {phase}")
        lines.append(f"iin{side} 0 b2{side} dc 0 ac 0 {phase}")
        if kind == "inner":
            lines.append(f"lho{side} b2{side} f7{side} 1e6")
            lines.append(f"cho{side} f7{side} 0 1e3")
        elif kind == "outer":
            lines.append(f"vjn{side} f4{side} b2{side} 0")
        else:
            lines.append(f"vjn{side} f7{side} f4{side} 0")
    return "\n".join(lines) + "\n"


def closed_lines():
    """The same nets with every probe at 0 V, for the operating point."""
    return "".join(f"vjc4{side} f4{side} b2{side} 0\nvjc7{side} f7{side} b2{side} 0\n"
                   for side in "pn")


def analysis(name):
    """The voltage run, then the current run, of one break."""
    return f"""alter vprp acmag=0.5
alter vprn acmag=0.5
{SWEEP}
let vreturn = v(b2p) - v(b2n)
set wr_singlescale
set wr_vecnames
wrdata {name}_v.txt vreturn
alter vprp acmag=0
alter vprn acmag=0
alter iinp acmag=0.5
alter iinn acmag=0.5
{SWEEP}
let iprobe = i(vprp) - i(vprn)
wrdata {name}_i.txt iprobe"""


def gain(folder, name):
    voltage = figures.read_wrdata(folder / f"{name}_v.txt")
    current = figures.read_wrdata(folder / f"{name}_i.txt")
    freq = np.real(voltage["frequency"])
    if not np.allclose(freq, np.real(current["frequency"])):
        raise spice.SimulationError(f"{name}: the two runs differ in frequency")
    return freq, loops.loop_gain(voltage["vreturn"], 1.0, current["iprobe"], 1.0)


def summarise(freq, loop_gain, kind, suffix=""):
    """Print the break's margin or its peak gain; return the margin or None."""
    margin, peak_db = loops.summary(freq, loop_gain)
    if margin is None:
        print(f"{kind}_peak{suffix}_db = {peak_db:.6g}")
        return None
    print(f"pm_{kind}{suffix}_deg = {margin:.6g}")
    return margin


def smallest(margins):
    if not any(kind.startswith("all") for kind in margins):
        raise spice.SimulationError("loop: the break through all feedback has no unity crossing")
    return figures.worst_margin(margins)


# ----------------------------------------------------------------------------
# BQ2 inside the channel, after the trim
# ----------------------------------------------------------------------------

CORE = """xdut inp inn outp outn vinj fire c0 c1 c2 c3 i0 i1 i2 i3 en vdd 0
+     tp tn tp tn
+     b2p b2n f4p f4n f7p f7n
+     b1p b1n b1p b1n
+     gf gf gt gt
+     dg_core
"""


def channel_deck(ctx, code, text, title, lines, nodeset=""):
    deck = channel.static_deck(ctx, code, text, "iin inn inp dc 0", title, extra=lines)
    if channel.dut() not in deck:
        raise spice.SimulationError("loop: the channel deck no longer holds the dg_channel instance")
    deck = deck.replace(channel.dut(), CORE)
    return deck.replace(".options ", nodeset + ".options ", 1)


def in_channel(ctx, code):
    channel.run_static(ctx, channel_deck(ctx, code, "op\nprint all > opdump.txt",
                                         f"loop operating point at code {code}", closed_lines()),
                       "loop_op")
    nodeset = channel._nodeset(ctx.folder / "opdump.txt")
    margins = {}
    for kind in BREAKS:
        name = f"loop_{kind}"
        spice.run(channel_deck(ctx, code, analysis(name), f"loop {kind} at code {code}",
                               break_lines(kind), nodeset), ctx.folder, name)
        margin = summarise(*gain(ctx.folder, name), kind)
        if margin is not None:
            margins[kind] = margin
    return margins


# ----------------------------------------------------------------------------
# BQ2 alone between the TIA and BQ1, no trim
# ----------------------------------------------------------------------------

def alone_cells(ctx):
    """Inside signoff the netlist holds the block under test (the extracted
    dg_bq2 of a drawn layout); circuits/ gives only what it lacks."""
    if not ctx.inside:
        return spice.circuit(*ALONE_CELLS, extracted=os.environ.get("DG_EXTRACTED"))
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    held = {match.group(1).lower() for match in
            re.finditer(r"^\s*\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)}
    if "dg_bq2" not in held:
        raise spice.SimulationError(f"loop: {netlist} holds no dg_bq2")
    return f".include {netlist}\n" + spice.circuit(*[c for c in ALONE_CELLS if c not in held])


def alone(ctx):
    cells = alone_cells(ctx)
    closed = bq2.section(f4="f4", f7="f7") + closed_lines()
    nodeset = bq2.operating_point(ctx, cells, closed, "loop_op")
    margins = {}
    for code in ALONE_CODES:
        for kind in BREAKS:
            name = f"loop_{kind}_{code}"
            body = bq2.section(f4="f4", f7="f7") + break_lines(kind)
            spice.run(bq2.deck(ctx, cells, code, analysis(name), f"BQ2 alone, {kind} at code {code}",
                               body, nodeset, drive=False), ctx.folder, name)
            margin = summarise(*gain(ctx.folder, name), kind, f"_code{code}")
            if margin is not None:
                margins[f"{kind}_code{code}"] = margin
        if f"all_code{code}" not in margins:
            raise spice.SimulationError(f"loop: at code {code} the break through all feedback "
                                        "has no unity crossing")
    return margins


def main():
    parser = argparse.ArgumentParser(prog="benches/loop.py")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--code", type=int, help="skip the trim (design work only)")
    parser.add_argument("--alone", action="store_true",
                        help="BQ2 between the TIA and BQ1 at codes 0 and 15, no trim")
    args = parser.parse_args()

    if args.alone:
        if args.code is not None:
            parser.error("--alone runs codes 0 and 15 and takes no --code")
        ctx = channel.Context("loop_alone", args.corner)
        margins = alone(ctx)
        print(f"corner {ctx.corner}: {ctx.temp} C, {ctx.vdd} V; no trim")
        name, worst = smallest(margins)
        print(f"smallest margin: {name}")
        ctx.report(pm_deg=worst)
        return

    ctx = channel.Context("loop", args.corner)
    trim = channel.trim_or_code(ctx, args.code)
    margins = in_channel(ctx, trim["code"])
    print(f"corner {ctx.corner}: {ctx.temp} C, {ctx.vdd} V; trim at 27 C, 1.20 V")
    name, worst = smallest(margins)
    print(f"smallest margin: {name}")
    ctx.report(code=trim["code"], pm_deg=worst)


if __name__ == "__main__":
    main()
