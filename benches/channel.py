# ============================================================================
# channel.py         channel decks, corner context and trim search
# ============================================================================
import argparse
import math
import os
import pathlib
import re
import shutil
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402
from measure import biquad, figures, target  # noqa: E402
from tester import procedure  # noqa: E402

ROOT = spice.ROOT

# Leaf blocks come from signoff's netlist (dg_bq2 from its extracted layout);
# the levels above are included here
LEAVES = ["dg_gm", "dg_cm", "dg_capbank", "dg_tia", "dg_bq2"]
LEVELS = ["dg_injector", "dg_replica", "dg_bq1", "dg_rpole", "dg_channel"]

# Test mode
# code at which the filter is nominal at typ, and the injector's R C is 1 ns
NOMINAL_CODE = 7
TRIM_SWEEPS = 5                  # sweeps allowed for injector and filter code to agree
TAU_INJ = 1.229e3 * 0.814e-12    # feed rppd times the injector array at code 7
LOAD_F = 150e-15                 # next stage and test buffer, per side
VINJ = 0.30
CLOCK_NS = 4.0
CLOCK_EDGE_NS = 1.1              # first rising crossing, 50 ps after the controls settle
SWEEP_STOP_NS = 280.0
PACER_HZ = 2.0e9                 # sets the step from each firing to past its peak
PACER_PHASES = 4
WINDOW_NS = 3.5                  # strobe rise to past the latest pulse peak
WINDOW_STEP_PS = 80.0            # largest step allowed there

# Corners for runs outside signoff: the locked ones, then the crossings that
# the specification's ranges allow, each trimmed at 27 C and 1.20 V with its
# own process and passives
CORNERS = {
    "typ":           dict(process="tt", vdd=1.20, temp=27),
    "slow_cold":     dict(process="ss", vdd=1.14, temp=-20),
    "slow_hot":      dict(process="ss", vdd=1.14, temp=85),
    "fast_cold":     dict(process="ff", vdd=1.26, temp=-20),
}
CROSSINGS = {
    "ss_bcs_cold":   dict(process="ss", res="bcs", cap="bcs", vdd=1.14, temp=-20),
    "ss_wcs_hot_hv": dict(process="ss", res="wcs", cap="wcs", vdd=1.26, temp=85),
    "ff_bcs_hot_lv": dict(process="ff", res="bcs", cap="bcs", vdd=1.14, temp=85),
    "ff_wcs_cold":   dict(process="ff", res="wcs", cap="wcs", vdd=1.26, temp=-20),
    "sf_typ":        dict(process="sf", vdd=1.20, temp=27),
    "fs_typ":        dict(process="fs", vdd=1.20, temp=27),
    "sf_cold_lv":    dict(process="sf", vdd=1.14, temp=-20),
    "fs_cold_lv":    dict(process="fs", vdd=1.14, temp=-20),
}


class Context:
    """Where a bench runs: inside signoff (environment) or by hand (a corner)."""

    def __init__(self, bench, corner="typ"):
        self.bench = bench
        self.inside = "SIGNOFF_HEADER" in os.environ
        if self.inside:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vddd = float(os.environ.get("SIGNOFF_VDDD") or self.vdd)
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            for path in (header, netlist):
                if not path.is_file():
                    raise spice.SimulationError(f"{bench}: {path} is missing")
            self.header = f".include {header}\n"
            self.cells = f".include {netlist}\n" + spice.circuit(*LEVELS)
        else:
            c = {**CORNERS, **CROSSINGS}.get(corner)
            if c is None:
                raise SystemExit(f"{bench}: unknown corner {corner}")
            self.corner = corner
            self.vdd, self.temp, self.vddd = c["vdd"], c["temp"], c["vdd"]
            # DG_RUNS gives each worker its own run folder
            runs = pathlib.Path(os.environ.get("DG_RUNS", ROOT / "build" / "benches"))
            self.folder = runs / bench / corner
            # DG_SEED draws the kit's mismatch, for the mismatch record
            seed = os.environ.get("DG_SEED")
            self.header = spice.kit_header(c["process"], c.get("res"), c.get("cap"),
                                           c["temp"], c["vdd"], seed)
            if seed is not None:
                self.folder = self.folder.parent / f"{corner}_seed{int(seed)}"
            self.cells = spice.circuit(*LEAVES, *LEVELS)
            # DG_EXTRACTED names a folder of extracted netlists (signoff
            # extract writes build/extracted) that replace their schematics
            extracted = os.environ.get("DG_EXTRACTED")
            if extracted:
                self.cells = spice.circuit(*LEAVES, *LEVELS, extracted=extracted)
        self.folder.mkdir(parents=True, exist_ok=True)

    def corner_params(self):
        # signoff appends the corner's supply after a plain deck; a command
        # bench states it itself, last, because the last .param of a name wins
        return f".temp {self.temp}\n.param vdd={self.vdd} vddd={self.vddd}\n"

    def trim_params(self):
        return ".temp 27\n.param vdd=1.2 vddd=1.2\n"

    def report(self, **figures_):
        for name, value in figures_.items():
            print(f"{name} = {value:.6g}")


def code_sources(prefix, code):
    """Static register outputs of the sequencer in normal mode."""
    lines = []
    for bit in range(4):
        level = "{vddd}" if (code >> bit) & 1 else "0"
        lines.append(f"v{prefix}{bit} {prefix}{bit}_s 0 {level}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_s {prefix}{bit} 500")
    return "\n".join(lines) + "\n"


def mixer(current_source):
    """Mixer model: a current source, 2 kohm across and 1 pF to vss per input."""
    return f"""* mixer model
{current_source}
xrm inp inn 0 rppd w=1u l=7.4u
xcmp inp 0 cap_cmim w=25.8u l=25.8u
xcmn inn 0 cap_cmim w=25.8u l=25.8u
"""


def supplies():
    return """* supplies
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.1
* enabled from the start: rail start-up is the startup bench's subject
ven en_s 0 {vdd}
ren en_s en 200
vinj vinj_s 0 0.30
rinj vinj_s vinj 50
* next stage and test buffer
clp outp 0 150f
cln outn 0 150f
"""


def dut():
    return "xdut inp inn outp outn vinj fire c0 c1 c2 c3 i0 i1 i2 i3 en vdd 0 dg_channel\n"


def static_deck(ctx, code, analysis, current_source, title, extra=""):
    """The channel at a static trim code, fire low, for ac, noise and pulse runs."""
    return f"""* {title}
{ctx.header}{ctx.cells}{ctx.corner_params()}
{supplies()}{code_sources('c', code)}{code_sources('i', code)}
* FIRE held low by the sequencer, through its drive
vfire fire_s 0 0
rfire fire_s fire 500
{mixer(current_source)}{dut()}{extra}
.options method=gear reltol=1e-4
.control
{analysis}
.endc
.end
"""


def step_pacer():
    """Isolated nodes whose truncation error holds the step short while
    STROBE is high, from each firing to past its pulse peak."""
    lines = ["* step pacer",
             f"* Currents at {PACER_HZ / 1e9:g} GHz into nodes of their own hold the step",
             "* short while STROBE is high. At 1 mA their truncation error is a",
             "* relative one, so the step follows reltol and trtol alone. Four phases",
             "* keep the zeros of one sine from letting a long step through."]
    omega = 2 * math.pi * PACER_HZ
    for k in range(PACER_PHASES):
        phase = math.pi * k / PACER_PHASES
        lines += [f"bpace{k} 0 pace{k} i = {{1m*v(strobe)/{{vddd}}*sin({omega:.6g}*time + {phase:.4f})}}",
                  f"cpace{k} pace{k} 0 1p",
                  f"rpace{k} pace{k} 0 1k"]
    return "\n".join(lines) + "\n"


def sequencer_deck(ctx, code_in, extra_save="", firing_delay_ps=0.0, vinj=VINJ, nodeset="",
                   conditions=None, extra_file=None):
    """One test-mode sweep with the sequencer in d_cosim, at 27 C and 1.20 V
    unless other conditions are given. A nodeset from an earlier sweep of
    the same trim saves the source stepping of the operating point."""
    conditions = conditions or ctx.trim_params()
    extra_file = extra_file or f"trim_extra_{code_in}.txt"
    rtl = ROOT / "build" / "rtl" / "dg_seq.vvp"
    if not rtl.is_file():
        raise spice.SimulationError(f"{rtl} is missing: run make rtl")
    shutil.copy(rtl, ctx.folder / "dg_seq.vvp")
    code_in_levels = "\n".join(
        f"vci{bit} ci{bit} 0 {'{vddd}' if (code_in >> bit) & 1 else '0'}" for bit in range(4))
    # a delay on the firing path (pads, a longer route) must not move the
    # code: two loaded inverters delay FIRE and keep a sharp edge
    fire_net = "fire"
    delay = ""
    if firing_delay_ps > 0:
        fire_net = "fire_seq"
        load = f"{firing_delay_ps / 2 * 0.25:.0f}f"
        delay = (f"* firing path delay, about {firing_delay_ps:.0f} ps in two loaded inverters\n"
                 f"xdn1 fire_b fire_seq 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u\n"
                 f"xdp1 fire_b fire_seq vddd_n vddd_n sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u\n"
                 f"cdl1 fire_b 0 {load}\n"
                 f"xdn2 fire fire_b 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u\n"
                 f"xdp2 fire fire_b vddd_n vddd_n sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.7u ps=8.7u\n"
                 f"cdl2 fire 0 {load}\n")
    mark = CLOCK_EDGE_NS + 0.001
    return f"""* test-mode sweep, code_in {code_in}
{ctx.header}{ctx.cells}{conditions}
.include {ROOT / 'benches' / 'dg_seq_cosim.spice'}
{supplies().replace('vinj_s 0 0.30', f'vinj_s 0 {vinj}')}
* clock, a sine through 200 ohm
* The sine sets no breakpoints, each of which cuts the step tenfold. vclkm
* is 0 V and only places a time point 1 ps after each rising crossing, so
* the sequencer samples on time.
vclk clk_s 0 sin({{vddd/2}} {{vddd/2}} {1e3 / CLOCK_NS:.6g}meg 0 0 {-360 * CLOCK_EDGE_NS / CLOCK_NS:.6g})
vclkm clk_m clk_s pwl(0 0 {mark:.4f}n 0 {mark + CLOCK_NS:.4f}n 0 r={mark:.4f}n)
rclk clk_m clk 200

* controls, 50 ps edges through 200 ohm
vrst rst_s 0 pwl(0 0 5n 0 5.05n {{vddd}})
rrst rst_s rst_n 200
vtest test_s 0 pwl(0 0 7n 0 7.05n {{vddd}})
rtest test_s test 200
vstart start_s 0 pwl(0 0 9n 0 9.05n {{vddd}} 17n {{vddd}} 17.05n 0)
rstart start_s start 200
{code_in_levels}
xseq clk rst_n test start ci0 ci1 ci2 ci3 c0 c1 c2 c3 i0 i1 i2 i3 {fire_net} strobe done vddd_n 0 dg_seq_cosim
vddd vddd_n 0 {{vddd}}
{delay}
{mixer('iin inn inp dc 0')}{dut()}
{step_pacer()}
{nodeset}
* Trapezoidal steps near 60 ps from each firing to its peak hold the peak
* times within 1.6 ps of a run with 10 ps gear steps. Elsewhere the step
* may grow to 400 ps.
* xtrtol keeps trtol at 7, which ngspice would cut to 1 for the XSPICE parts.
* Gmin stepping fails at tt and ss before source stepping finds the point,
* so it is skipped; KLU and the looser abstol and vntol leave every step
* as it was and save a quarter of the iterations.
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 gminsteps=0 klu
.control
set xtrtol=7
save v(outp) v(outn) v(strobe) {extra_save}
tran 100p {SWEEP_STOP_NS}n 0 400p
let vdiff = v(outp) - v(outn)
let strobe = v(strobe)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt vdiff strobe
{('wrdata ' + extra_file + ' ' + extra_save) if extra_save else ''}
.endc
.end
"""


COSIM_FAULTS = ("Unable to open input file", "mismatched XSPICE")


def run_sweep(ctx, code_in, name, **kwargs):
    log = spice.run(sequencer_deck(ctx, code_in, **kwargs), ctx.folder, name)
    for text in COSIM_FAULTS:
        if text in log:
            raise spice.SimulationError(f"{name}: d_cosim says '{text}'")
    data = procedure.read_capture(ctx.folder / "sweep.txt")
    shutil.copy(ctx.folder / "sweep.txt", ctx.folder / f"{name}.txt")
    check_window_steps(data[0], data[2], name)
    return data, log


def check_window_steps(t, strobe, name):
    """Every step from a strobe rise to past the pulse peak must be short,
    or the peak times drift late with the step."""
    step = np.diff(t)
    for rise in procedure.strobe_rises(t, strobe):
        inside = (t[1:] > rise) & (t[:-1] < rise + WINDOW_NS * 1e-9)
        if not inside.any() or step[inside].max() > WINDOW_STEP_PS * 1e-12:
            longest = step[inside].max() * 1e12 if inside.any() else float("nan")
            raise spice.SimulationError(
                f"{name}: {longest:.0f} ps step after the strobe at {rise * 1e9:.2f} ns, "
                f"over {WINDOW_STEP_PS:.0f} ps")


def initial_solution(log):
    """A .nodeset of the DUT's node voltages at the start of a transient,
    from the table that ngspice prints into its log."""
    lines = log.splitlines()
    try:
        title = lines.index("Initial Transient Solution")
    except ValueError:
        raise spice.SimulationError("no initial transient solution in the log") from None
    head = lines[title + 3] if len(lines) > title + 3 else ""
    if head.split() != ["Node", "Voltage"]:
        raise spice.SimulationError(f"initial transient solution: unexpected head '{head}'")
    out = []
    for line in lines[title + 5:]:
        fields = line.split()
        if len(fields) != 2:
            break
        name, value = fields
        # KLU takes a nodeset only on nodes that have a diagonal entry, which
        # every node inside the channel has and the source-only nodes lack
        if name.startswith("xdut.") and "#" not in name:
            out.append(f"+ v({name})={float(value):.6g}")
    if not out:
        raise spice.SimulationError("no node voltages in the initial transient solution")
    return ".nodeset\n" + "\n".join(out) + "\n"


def at_trim_conditions(ctx):
    return abs(ctx.temp - 27.0) < 0.01 and abs(ctx.vdd - 1.20) < 1e-4 and abs(ctx.vddd - 1.20) < 1e-4


def corner_sweep(ctx, trim, extra_save=""):
    """The sweep that the tester reads at the corner's own supply and
    temperature, with CODE_IN, and so the injector code, at the trim's pick.
    At 27 C and 1.20 V the trim's own sweep at that code is this sweep.
    Source stepping fails at slow_cold, so the trim's start solution at
    27 C is the nodeset from which Newton finds the corner's point."""
    code = trim["code"]
    (t, vdiff, strobe), log = run_sweep(ctx, code, "corner", extra_save=extra_save,
                                        conditions=ctx.corner_params(),
                                        extra_file="corner_extra.txt",
                                        nodeset=trim["nodeset"])
    firings = procedure.analyse(t, vdiff, strobe)
    return dict(code=code, firings=firings, log=log, t=t, vdiff=vdiff, strobe=strobe)


def nominal_peak_s():
    return target.nominal_peak_time(TAU_INJ)


def start(bench, **trim_kwargs):
    """Command line of a channel bench: the corner, and for design work a
    code that skips the trim. Returns the context and the trim."""
    parser = argparse.ArgumentParser(prog=f"benches/{bench}.py")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--code", type=int, help="skip the trim (design work only)")
    args = parser.parse_args()
    ctx = Context(bench, args.corner)
    return ctx, trim_or_code(ctx, args.code, **trim_kwargs)


def trim_or_code(ctx, code=None, **kwargs):
    """The trim, or for design work a code given by hand (never in sign-off)."""
    if code is None:
        return trim(ctx, **kwargs)
    if ctx.inside:
        raise spice.SimulationError("a fixed code is for design work, not for sign-off")
    print(f"trim skipped: code {code} given by hand")
    return dict(code=code, sweeps=0)


def trim(ctx, start_code=NOMINAL_CODE, **kwargs):
    """Sweep until the pick equals the injector code held through that sweep.
    Returns the code and its own sweep."""
    nominal = nominal_peak_s()
    search = procedure.AgreementSearch(start_code, sweeps=TRIM_SWEEPS)
    sweeps = {}
    # later sweeps differ from the first only in the injector's code, so the
    # first one's start solution is their nodeset
    nodeset = ""
    while not search.done:
        code = search.next_code
        attempt = len(sweeps)
        (t, vdiff, strobe), log = run_sweep(ctx, code, f"trim{attempt}", nodeset=nodeset, **kwargs)
        nodeset = nodeset or initial_solution(log)
        firings = procedure.analyse(t, vdiff, strobe)
        pick = procedure.choose_code([f.peak_time for f in firings], nominal)
        print(f"trim sweep {attempt}: injector code {code}, pick {pick}")
        sweeps[code] = dict(code=code, firings=firings, log=log, nominal=nominal,
                            t=t, vdiff=vdiff, strobe=strobe, pick=pick)
        search.record(code, pick, firings[code].peak_time - nominal)
    chosen = sweeps[search.code]
    chosen["sweeps"] = len(sweeps)
    chosen["nodeset"] = nodeset
    if chosen["pick"] != search.code:
        print(f"trim: no code agrees exactly; code {search.code}, the nearer end of the bracket")
    # the extra nodes of the chosen sweep, which the last sweep may not be
    extra = ctx.folder / f"trim_extra_{search.code}.txt"
    if extra.is_file():
        shutil.copy(extra, ctx.folder / "trim_extra.txt")
    return chosen


def _nodeset(dump):
    """A .nodeset of every node voltage printed by 'print all' after an op."""
    lines = []
    for line in pathlib.Path(dump).read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if not match or "#" in match.group(1) or "[" in match.group(1):
            continue
        lines.append(f"+ v({match.group(1)})={match.group(2)}")
    if not lines:
        raise spice.SimulationError(f"{dump}: no node voltages")
    return ".nodeset\n" + "\n".join(lines) + "\n"


def run_static(ctx, deck, name):
    """Run a deck at the corner from an operating point found first by a
    run of its own, given to the deck as a nodeset, so that each analysis
    of the deck converges from it at once. Where that first search needs
    ngspice's transient fallback (seen at slow_cold), the deck's plain
    Newton operating point must still converge from the nodeset."""
    dump = deck.replace(".control\n", ".control\nop\nprint all > opdump.txt\nquit\n", 1)
    # gmin stepping fails at every corner before source stepping finds
    # the point, so the search skips it
    dump = dump.replace(".options ", ".options gminsteps=0 ", 1)
    log = spice.run(dump, ctx.folder, f"{name}_opdump", allow=("Transient op", "stepping failed"))
    if "Transient op" in log or "source stepping failed" in log:
        print(f"{name}: operating point by Newton from the transient solution as nodeset")
    deck = deck.replace(".options ", _nodeset(ctx.folder / "opdump.txt") + ".options ", 1)
    return spice.run(deck, ctx.folder, name)


# Section targets at code 7, typ: BQ2 and BQ1 from the ideal cascade, the
# real pole refitted so that it, the TIA's own roll-off and the sections'
# cell poles together make the target's -6, -12 and -20 dB points
BQ1_F0_HZ = 389.2e6
RPOLE_HZ = 356.0e6

SECTIONS = """ac dec 40 1meg 5g
let tia = v(xdut.tn) - v(xdut.tp)
let hbq2 = (v(xdut.b2p) - v(xdut.b2n)) / (v(xdut.tn) - v(xdut.tp))
let hbq1 = (v(xdut.b1p) - v(xdut.b1n)) / (v(xdut.b2p) - v(xdut.b2n))
let hrp = (v(outp) - v(outn)) / (v(xdut.b1p) - v(xdut.b1n))
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata sections_{code}.txt tia hbq2 hbq1 hrp vdiff"""


def section_fits(ctx, code):
    """Each section's own response inside the channel at one code: the TIA's
    transimpedance, BQ2's and BQ1's pole pairs, the real pole, and the
    channel's -3 dB point and shape ratios."""
    deck = static_deck(ctx, code, SECTIONS.format(code=code), "iin inn inp dc 0 ac 1",
                       f"sections at code {code}")
    run_static(ctx, deck, f"sections_{code}")
    data = figures.read_wrdata(ctx.folder / f"sections_{code}.txt")
    freq = np.real(data["frequency"])
    fits = {"tia_ohm": abs(data["tia"][0]),
            "tia_f3_hz": figures.bandwidth_hz(freq, np.abs(data["tia"]))}
    # pairs by their magnitude, which is what the shape is held to
    for name, key, target_hz in (("bq2", "hbq2", biquad.BQ2_F0_HZ), ("bq1", "hbq1", BQ1_F0_HZ)):
        scale = biquad.code_fraction(biquad.NOMINAL_CODE) / biquad.code_fraction(code)
        fits[f"{name}_f0_hz"], fits[f"{name}_q"] = \
            figures.fit_pair_magnitude(freq, data[key], 2.5 * target_hz * scale)
        fits[f"{name}_gain"] = abs(data[key][0])
    fits["rpole_hz"], fits["rpole_gain"] = figures.fit_real_pole(freq, data["hrp"], 0.8e9)
    vdiff = np.abs(data["vdiff"])
    fits["f3_hz"] = figures.bandwidth_hz(freq, vdiff)
    fits["ratios"] = figures.shape_ratios(freq, vdiff)
    fits["rt_db"] = 20 * np.log10(vdiff[0])
    return fits


def corner_scale(fits):
    """How far the corner moves the filter at one code, from BQ1 and the real
    pole against their own targets: the common error that the trim removes."""
    return math.sqrt(fits["bq1_f0_hz"] / BQ1_F0_HZ * fits["rpole_hz"] / RPOLE_HZ)
