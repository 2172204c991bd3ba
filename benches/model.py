#!/usr/bin/env python3
# ============================================================================
# model.py           block parameters and the model against the transistors
# ============================================================================
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import ac, channel, spice  # noqa: E402
from measure import figures  # noqa: E402
from model import channel as model  # noqa: E402
from model import params as model_params  # noqa: E402

# Fixture frequencies: real parts and capacitances at the lowest point, the
# cells' excess phase fitted over the upper decade
AC_POINTS = "ac dec 10 10meg 2g"
LOW_HZ = 10e6
PHASE_BAND_HZ = (100e6, 1e9)
NOISE_BAND_HZ = (30e6, 300e6)
DC_SWEEP_V = 0.20        # differential, either way
DC_STEP_V = 0.005
TIA_SWEEP_A = 400e-6     # differential input current, either way
TIA_DRIVE_S = TIA_SWEEP_A / DC_SWEEP_V
COUPLING_F = 1e-6        # ac coupling of the fixtures' ports

# Each filter node's array and BQ2's rppd loads, as (name, block, instance):
# their sizes are read from the block netlists (BQ2's from the schematic
# that its layout matches), so they are written once
ARRAYS = (("bq2_v1", "dg_bq2", "xa1p"), ("bq2_v2", "dg_bq2", "xa2p"),
          ("bq1_v1", "dg_bq1", "xa1p"), ("bq1_v2", "dg_bq1", "xa2p"),
          ("rpole", "dg_rpole", "xap"))
RESISTORS = (("gx", "dg_bq2", "xrxp"), ("g1", "dg_bq2", "xr1p"))


# ----------------------------------------------------------------------------
# Fixture deck
# ----------------------------------------------------------------------------

def port(name, node_p, node_n, bias=None, drive=0.0):
    """A differential port, ac coupled to a source that drives it (drive
    a side, in antiphase) or holds it (drive 0). bias gives it a DC level
    through 1 Gohm where the block has no DC path of its own. The H sources
    turn the port currents into voltages for the noise runs."""
    lines = [f"v{name}p {name}dp 0 dc 0 ac {drive} 0",
             f"v{name}n {name}dn 0 dc 0 ac {drive} 180",
             f"c{name}p {name}dp {node_p} {COUPLING_F}",
             f"c{name}n {name}dn {node_n} {COUPLING_F}",
             f"h{name}p {name}hp 0 v{name}p 1",
             f"h{name}n {name}hn 0 v{name}n 1"]
    if bias:
        lines += [f"r{name}p {node_p} {bias} 1g", f"r{name}n {node_n} {bias} 1g"]
    return "\n".join(lines) + "\n"


def cubic_fixtures():
    """DC-coupled copies for the cubic terms: the unit driven differentially
    about the trip point at its input with the output held there, and at
    its output with the input held; the common-mode cell driven at its
    node; and the TIA fed a differential current across the mixer's rppd."""
    return f"""* cubic terms, swept by vdx
vdx dx 0 dc 0
bkp kp 0 v = v(m) + 0.5*v(dx)
bkn kn 0 v = v(m) - 0.5*v(dx)
xku kp kn kuop kuon vf 0 dg_gm
vkuop kuop md 0
vkuon kuon md 0
vkcap kp kcap 0
vkcan kn kcan 0
xkv md md kvop kvon vf 0 dg_gm
vkvop kp kvop 0
vkvon kn kvon 0
xkc kcap kcan vf 0 dg_cm
bkt ktin ktip i = {TIA_DRIVE_S:g}*v(dx)
xkrm ktip ktin 0 {mixer_device("xrm")}
xkt ktip ktin ktop kton ktop kton vt 0 dg_tia
"""


def fixture_deck(ctx, code):
    """Every fixture in one deck at the corner and code. A block whose
    input and output are both measured has a copy for each, so that one ac
    run drives every port that it needs."""
    lines = [f"* model fixtures at code {code}",
             ctx.header + ctx.cells + drawn_copies(ctx) + ctx.corner_params(),
             channel.supplies().replace("* next stage and test buffer\nclp outp 0 150f\ncln outn 0 150f\n", ""),
             channel.code_sources("c", code) + channel.code_sources("i", code),
             "vfire fire_s 0 0\nrfire fire_s fire 500",
             "* rails, and the cells' trip point m",
             "xrep en vf vt gf gf gt gt vdd 0 dg_replica",
             "xtrip m mb m mb vf 0 dg_gm",
             "emd md 0 m 0 1",
             "* unit transconductor, input driven, then output driven",
             "xu1 u1ip u1in u1op u1on vf 0 dg_gm",
             port("u1i", "u1ip", "u1in", "m", 0.5), port("u1o", "u1op", "u1on", "m"),
             "xu2 u2ip u2in u2op u2on vf 0 dg_gm",
             port("u2i", "u2ip", "u2in", "m"), port("u2o", "u2op", "u2on", "m", 0.5),
             "* the same as drawn in BQ2",
             "xu3 u3ip u3in u3op u3on vf 0 dg_gm_drawn",
             port("u3i", "u3ip", "u3in", "m", 0.5), port("u3o", "u3op", "u3on", "m"),
             "xu4 u4ip u4in u4op u4on vf 0 dg_gm_drawn",
             port("u4i", "u4ip", "u4in", "m"), port("u4o", "u4op", "u4on", "m", 0.5),
             "* common-mode cell, schematic and as drawn",
             "xc cap can vf 0 dg_cm",
             port("ca", "cap", "can", "m", 0.5),
             "xc2 c2p c2n vf 0 dg_cm_drawn",
             port("c2", "c2p", "c2n", "m", 0.5),
             "* TIA, its loop closed, biased by its own feedback; input driven,",
             "* then output driven, on one VT slice each as in the channel",
             "xt1 t1ip t1in t1op t1on t1op t1on vt 0 dg_tia",
             port("t1i", "t1ip", "t1in", drive=0.5), port("t1o", "t1op", "t1on"),
             "xrep2 en vf2 vt2 gf2 gf2 gt2 gt2 vdd 0 dg_replica",
             "xt2 t2ip t2in t2op t2on t2op t2on vt2 0 dg_tia",
             port("t2i", "t2ip", "t2in"), port("t2o", "t2op", "t2on", drive=0.5),
             "* injector at the code, fire low",
             "xinj ijp ijn fire vinj i0 i1 i2 i3 vdd 0 dg_injector",
             port("ij", "ijp", "ijn", "m", 0.5),
             "* trim arrays and passives, driven from the trip point"]
    for name, block, instance in ARRAYS:
        bank = device(block, instance, "dg_capbank")
        if block == "dg_bq2":
            bank = bank.replace("dg_capbank", "dg_capbank_drawn", 1)
        lines.append(f"va{name} a{name} md dc 0 ac 1\nxa{name} a{name} 0 c0 c1 c2 c3 0 {bank}")
    for name, block, instance in RESISTORS:
        lines.append(f"vr{name} r{name} md dc 0 ac 1\n"
                     f"xr{name} r{name} 0 0 {device(block, instance, 'rppd')}")
    lines.append(f"vrmix rmix md dc 0 ac 1\nxrmix rmix 0 0 {mixer_device('xrm')}")
    lines.append(f"vcmix cmix md dc 0 ac 1\nxcmix cmix 0 {mixer_device('xcmp')}")
    lines.append(cubic_fixtures())
    noise = []
    for out, name in (("u1o", "unit"), ("ca", "cm"), ("t1o", "tia")):
        noise.append(f"noise v({out}hp, {out}hn) vu1ip dec 10 10meg 1g\n"
                     f"setplot previous\nwrdata model_noise_{name}.txt onoise_spectrum")
    lines.append(f""".options method=gear reltol=1e-4 gminsteps=0
.control
set wr_singlescale
set wr_vecnames
option sparse
op
print v(m) v(vf) v(vt) v(t1op) v(t1ip)
{AC_POINTS}
wrdata model_ac.txt {currents()} {passives()}
{chr(10).join(noise)}
dc vdx {-DC_SWEEP_V} {DC_SWEEP_V} {DC_STEP_V}
wrdata model_dc.txt i(vkuop) i(vkuon) i(vkcap) i(vkcan) i(vkvop) i(vkvon) v(ktop) v(kton)
.endc
.end
""")
    return "\n".join(lines)


def currents():
    names = []
    for p in ("u1i", "u1o", "u2i", "u2o", "u3i", "u3o", "u4i", "u4o", "ca", "c2", "t1i", "t1o", "t2i", "t2o", "ij"):
        names += [f"i(v{p}p)", f"i(v{p}n)"]
    return " ".join(names)


def passives():
    names = [f"i(va{name})" for name, _, _ in ARRAYS]
    names += [f"i(vr{name})" for name, _, _ in RESISTORS]
    return " ".join(names + ["i(vrmix)", "i(vcmix)"])



def drawn_copies(ctx):
    """Copies of the unit, the common-mode cell and the array with the
    kit's pre-layout estimates off (pre_layout=0), as the extraction gives
    BQ2's devices: its wiring then comes from the extracted capacitors."""
    path = spice.ROOT / "build" / "model_cells.spice"
    source = pathlib.Path(os.environ["SIGNOFF_NETLIST"]) if ctx.inside else None
    out = []
    for name in ("dg_gm", "dg_cm", "dg_capbank"):
        netlist = source or spice.ROOT / "circuits" / f"{name}.spice"
        lines = subckt_lines(netlist, name)
        header = next(line for line in pathlib.Path(netlist).read_text().splitlines()
                      if line.lower().split()[:2] == [".subckt", name])
        out.append(header.replace(name, f"{name}_drawn", 1))
        for line in lines:
            if line.lower().startswith("x") and "sg13_lv_" in line:
                line += " pre_layout=0"
            out.append(line)
        out.append(f".ends {name}_drawn")
    return "\n".join(out) + "\n"


def device(block, instance, model):
    """An instance's model and sizes in a block's netlist under circuits/,
    from its model name on."""
    for line in subckt_lines(spice.ROOT / "circuits" / f"{block}.spice", block):
        words = line.split()
        if words and words[0].lower() == instance and model in words:
            return " ".join(words[words.index(model):])
    raise ValueError(f"{block}: no instance {instance} of {model}")


def mixer_device(instance):
    """A part of the benches' mixer model, from its model name on."""
    for line in channel.mixer("").splitlines():
        words = line.split()
        if words and words[0] == instance:
            model = "rppd" if "rppd" in words else "cap_cmim"
            return " ".join(words[words.index(model):])
    raise ValueError(f"the mixer model has no {instance}")


# ----------------------------------------------------------------------------
# Block parameters from the fixtures
# ----------------------------------------------------------------------------

def port_y(data, name):
    """Admittance into a driven or held port, one side: the source current
    flows out of the block, and each side is driven by 0.5 V."""
    return (-data[f"i(v{name}p)"] + data[f"i(v{name}n)"]) / 2 / 0.5


def excess_pole(freq, response, gm):
    """The pole of gm/(1 + s/wc) that fits the phase of response over the
    phase band, least squares on w/wc = -tan(phase)."""
    band = (freq >= PHASE_BAND_HZ[0]) & (freq <= PHASE_BAND_HZ[1])
    if band.sum() < 3:
        raise ValueError("too few points in the phase band")
    w = 2 * math.pi * freq[band]
    lag = -np.tan(np.angle(response[band] / gm))
    inverse = float(np.sum(w * lag) / np.sum(w * w))
    if inverse <= 0:
        raise ValueError(f"no lagging phase in the transconductance ({inverse:.3g})")
    return 1 / inverse


def odd_fit(x, y):
    """a1 and a3 of y = a1 x + a3 x^3 + a5 x^5 by least squares."""
    basis = np.vstack([x, x ** 3, x ** 5]).T
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return coefficients[0], coefficients[1]


def white_density(path):
    """Mean of the squared density over the noise band, one side of a
    differential output: the two sides are independent and equal."""
    data = figures.read_wrdata(path)
    freq, density = np.real(data["frequency"]), np.real(data["onoise_spectrum"])
    band = (freq >= NOISE_BAND_HZ[0]) & (freq <= NOISE_BAND_HZ[1])
    if band.sum() < 3:
        raise ValueError(f"{path}: too few points in the noise band")
    return float(np.mean(density[band] ** 2)) / 2


def unit_fit(data, freq, low, driven_in, driven_out, prefix):
    """The unit's two-port from its copy driven at the input and its copy
    driven at the output: gm lagging by one pole, Cgd bridging, and the
    input and output admittances."""
    w = 2 * math.pi * freq[low]
    y11, y21 = port_y(data, f"{driven_in}i"), port_y(data, f"{driven_in}o")
    y12, y22 = port_y(data, f"{driven_out}i"), port_y(data, f"{driven_out}o")
    p = {"cgd": -y12[low].imag / w, "gm": y21[low].real,
         "cin": y11[low].imag / w, "go": y22[low].real, "cout": y22[low].imag / w}
    p["wc"] = excess_pole(freq, y21 + 2j * math.pi * freq * p["cgd"], p["gm"])
    return {f"{prefix}_{name}": value for name, value in p.items()}


def fixture_parameters(folder, temp):
    folder = pathlib.Path(folder)
    data = figures.read_wrdata(folder / "model_ac.txt")
    freq = np.real(data["frequency"])
    low = int(np.argmin(abs(freq - LOW_HZ)))
    w = 2 * math.pi * freq[low]
    p = {}

    # unit transconductor, schematic and as drawn
    p.update(unit_fit(data, freq, low, "u1", "u2", "unit"))
    p.update(unit_fit(data, freq, low, "u3", "u4", "drawn"))

    # common-mode cell, schematic and drawn
    ycm = port_y(data, "ca")
    p["cm_g"], p["cm_c"] = ycm[low].real, ycm[low].imag / w
    ycm = port_y(data, "c2")
    p["drawncm_g"], p["drawncm_c"] = ycm[low].real, ycm[low].imag / w

    # TIA
    y11, y21 = port_y(data, "t1i"), port_y(data, "t1o")
    y12, y22 = port_y(data, "t2i"), port_y(data, "t2o")
    p["tia_rf"] = -1 / y12[low].real
    p["tia_cf"] = -y12[low].imag / w
    p["tia_cgs"] = y11[low].imag / w - p["tia_cf"]
    p["tia_cdb"] = y22[low].imag / w - p["tia_cf"]
    p["tia_go"] = y22[low].real - 1 / p["tia_rf"]
    p["tia_gm"] = y21[low].real + 1 / p["tia_rf"]
    feedback = 1 / p["tia_rf"] + 2j * math.pi * freq * p["tia_cf"]
    p["tia_wc"] = excess_pole(freq, y21 + feedback, p["tia_gm"])

    # injector: series R C, C at the lowest point and R from the loss
    z = 1 / port_y(data, "ij")
    p["inj_c"] = -1 / (w * z[low].imag)
    top = int(np.argmin(abs(freq - 300e6)))
    p["inj_r"] = z[top].real

    # arrays and passives, driven by 1 V at one end
    for name, _, _ in ARRAYS:
        p[f"arr_{name}"] = -data[f"i(va{name})"][low].imag / w
    for name in [r[0] for r in RESISTORS] + ["mix"]:
        y = -data[f"i(vr{name})"]
        p[f"{name}_r"], p[f"{name}_c"] = 1 / y[low].real, y[low].imag / w
    p["mix_c"] = -data["i(vcmix)"][low].imag / w

    # cubic terms
    dc = figures.read_wrdata(folder / "model_dc.txt")
    vd = np.real(dc["v-sweep"])
    unit_current = -np.real(dc["i(vkuop)"]) + np.real(dc["i(vkuon)"])
    _, p["unit_a3"] = odd_fit(vd, unit_current)
    out_current = np.real(dc["i(vkvop)"]) - np.real(dc["i(vkvon)"])
    _, p["unit_a3out"] = odd_fit(vd, out_current)
    cm_current = np.real(dc["i(vkcap)"]) - np.real(dc["i(vkcan)"])
    _, p["cm_a3"] = odd_fit(vd, cm_current)
    current = TIA_DRIVE_S * vd
    r1, r3 = odd_fit(current, np.real(dc["v(ktop)"]) - np.real(dc["v(kton)"]))
    p["tia_k3"] = r3 / r1 ** 3

    # noise: the TIA's held output takes RF's noise current too
    p["unit_noise"] = white_density(folder / "model_noise_unit.txt")
    p["cm_noise"] = white_density(folder / "model_noise_cm.txt")
    kt4 = 4 * model.BOLTZMANN * (temp + 273.15)
    p["tia_noise"] = white_density(folder / "model_noise_tia.txt") - kt4 / p["tia_rf"]
    return p



# ----------------------------------------------------------------------------
# Capacitors read from netlists
# ----------------------------------------------------------------------------

# Nets of the drawn BQ2 as (model node, side). BQ2 takes tn on its inp, and
# its feedback inputs are joined to its output one level up.
BQ2_NETS = {"inp": ("t", -1), "inn": ("t", 1), "xp": ("x", 1), "xn": ("x", -1),
            "v1p": ("v1", 1), "v1n": ("v1", -1), "outp": ("v2", 1), "outn": ("v2", -1),
            "f4p": ("v2", 1), "f4n": ("v2", -1), "f7p": ("v2", 1), "f7n": ("v2", -1)}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([fpnu]?)\s*$", re.I)


def subckt_lines(path, name):
    lines, inside = [], False
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(line)
    raise ValueError(f"{path}: no subcircuit {name}")


def capacitors(path, name):
    """(net, net, farad) of each plain capacitor in a subcircuit."""
    out = []
    for line in subckt_lines(path, name):
        if line[:1].lower() != "c" or line.lower().startswith("cap"):
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise ValueError(f"{path}: cannot read capacitor '{line.strip()}'")
        a, b, value, prefix = match.groups()
        out.append((a.lower(), b.lower(), float(value) * SCALE[prefix.lower()]))
    return out


def bq2_wiring(path):
    """Per side: each node's wiring to ground (and twice a capacitor that
    joins its two sides), and the couplings between nodes, signed by the
    sides that they join. Other nets (rails, the reference, codes and the
    cells' inner nets) count as ground."""
    ground = {node: 0.0 for node in ("t", "x", "v1", "v2")}
    bridge = {}
    for a, b, c in capacitors(path, "dg_bq2"):
        na, nb = BQ2_NETS.get(a), BQ2_NETS.get(b)
        if na and nb:
            if na[0] == nb[0]:
                ground[na[0]] += 2 * c if na[1] != nb[1] else 0.0
            else:
                key = tuple(sorted((na[0], nb[0])))
                bridge[key] = bridge.get(key, 0.0) + na[1] * nb[1] * c / 2
        elif na or nb:
            ground[(na or nb)[0]] += c / 2
    p = {f"pex_{node}": value for node, value in ground.items()}
    p.update({f"pex_{a}_{b}": value for (a, b), value in bridge.items()})
    return p


def block_wiring():
    """The wire loads that the schematic blocks carry, per side."""
    loads = {}
    for block, node, key in (("dg_bq1", "v1p", "wire_bq1_v1"), ("dg_bq1", "outp", "wire_bq1_v2"),
                             ("dg_rpole", "outp", "wire_rpole")):
        values = [c for a, b, c in capacitors(spice.ROOT / "circuits" / f"{block}.spice", block)
                  if node in (a, b)]
        if len(values) != 1:
            raise ValueError(f"{block}: {len(values)} wire loads on {node}")
        loads[key] = values[0]
    return loads


def bq2_netlist(ctx):
    """The netlist that holds dg_bq2: signoff's, or the extracted one that
    DG_EXTRACTED names, or else the schematic."""
    if ctx.inside:
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    extracted = os.environ.get("DG_EXTRACTED")
    if extracted and (pathlib.Path(extracted) / "dg_bq2.spice").is_file():
        return pathlib.Path(extracted) / "dg_bq2.spice"
    return spice.ROOT / "circuits" / "dg_bq2.spice"



# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def block_parameters(ctx, code):
    """Every model parameter at the corner and code, from the fixtures and
    the block netlists; written to params.txt in the run folder."""
    spice.run(fixture_deck(ctx, code), ctx.folder, "fixtures")
    p = fixture_parameters(ctx.folder, ctx.temp)
    p.update(bq2_wiring(bq2_netlist(ctx)))
    p.update(block_wiring())
    p["load_c"] = channel.LOAD_F
    p["temp_c"] = ctx.temp
    model_params.write(ctx.folder / "params.txt", p)
    return model_params.read(ctx.folder / "params.txt")


def bandwidth_error_pct(model_hz, transistors_hz):
    """How far the model's bandwidth lies from the transistors', a share of
    the transistors'."""
    return abs(model_hz / transistors_hz - 1) * 100


def main():
    ctx, trim = channel.start("model")
    code = trim["code"]
    freq, vdiff, _ = ac.run(ctx, code, "ac", ctx.corner_params())
    transistors_hz = figures.bandwidth_hz(freq, np.abs(vdiff))

    p = block_parameters(ctx, code)
    model_hz = model.bandwidth(p, freq)
    ratios = model.shape_ratios(p, freq)
    hd3, hd3_shares = model.hd3(p)
    vn, vn_shares = model.integrated_noise(p)
    pulse_peak_s, pulse_peak_v = model.peak_time(p, v_inj=channel.VINJ)

    print(f"corner {ctx.corner}: {ctx.temp} C, {ctx.vdd} V; trim at 27 C, 1.20 V; code {code}")
    print(f"bandwidth: model {model_hz / 1e6:.2f} MHz, transistors {transistors_hz / 1e6:.2f} MHz")
    print("model -6, -12 and -20 dB over -3 dB: " + ", ".join(f"{r:.3f}" for r in ratios))
    print(f"model HD3 at 50 MHz, 150 mV peak: {model.db(hd3):.1f} dBc; by section: "
          + ", ".join(f"{k} {model.db(v):.1f}" for k, v in hd3_shares.items() if v > 0))
    print(f"model noise {vn * 1e3:.3f} mV rms, 1 MHz to 10 GHz; share of power: "
          + ", ".join(f"{k} {v * 100:.1f} %" for k, v in vn_shares.items()))
    print(f"model test pulse at the code: {pulse_peak_s * 1e12:.1f} ps from half maximum to "
          f"peak (nominal {channel.nominal_peak_s() * 1e12:.1f} ps), {pulse_peak_v * 1e3:.1f} mV; "
          "an ideal step of VINJ on the plates, at the corner's conditions")
    ctx.report(code=code,
               bw_err_pct=bandwidth_error_pct(model_hz, transistors_hz),
               model_bw_mhz=model_hz / 1e6,
               bw_mhz=transistors_hz / 1e6,
               dr_db=model.dynamic_range_db(p),
               noise_mv=vn * 1e3,
               hd3_dbc=model.db(hd3),
               pulse_peak_ps=pulse_peak_s * 1e12)


if __name__ == "__main__":
    main()
