# ============================================================================
# channel.py         transfer, distortion and noise of the channel
# ============================================================================
import math

import numpy as np

from measure import target

BOLTZMANN = 1.380649e-23

# Runs between blocks are near 100 um, so the layout plan puts 10 fF on each
# net between sections. The model keeps its own estimate: a block bench
# cannot see the top level.
TOP_WIRE_F = 10e-15

# Nodes of the differential half circuit, p side
NODES = ("in", "t", "x", "v1", "v2", "w1", "w2", "o")
INPUT, OUTPUT = 0, len(NODES) - 1

# Cell groups as in the block netlists: (name, units, input, output,
# crossed). BQ2 takes tn and tp, and g0 crosses them back.
CELLS = (
    ("bq2.g0",  15, "t",  "x",  False),
    ("bq2.g7",   4, "v2", "x",  False),
    ("bq2.g2",   8, "x",  "v1", True),
    ("bq2.g4",   4, "v2", "v1", False),
    ("bq2.g3",   4, "v1", "v2", True),
    ("bq1.gin",  4, "v2", "w1", True),
    ("bq1.gfb",  4, "w2", "w1", False),
    ("bq1.gd",   6, "w1", "w1", False),
    ("bq1.g21",  4, "w1", "w2", True),
    ("rp.gin",   6, "w2", "o",  True),
    ("rp.gl",    4, "o",  "o",  False),
)
CM_CELLS = {"v1": 1, "v2": 4, "w1": 2, "w2": 4, "o": 1}

# Sections for the contributions: the nodes that each one drives
SECTIONS = {"tia": ("in", "t"), "bq2": ("x", "v1", "v2"), "bq1": ("w1", "w2"),
            "rpole": ("o",)}


def index(node):
    return NODES.index(node)


def section_of(node):
    for name, nodes in SECTIONS.items():
        if node in nodes:
            return name
    raise KeyError(node)


# ----------------------------------------------------------------------------
# Two-ports
# ----------------------------------------------------------------------------

def unit_y(p, s, kind="unit"):
    """Unit transconductor, one side: its gm lags by one pole, and its
    gate-drain capacitance bridges input and output. kind "drawn" is the
    unit as the extraction gives it, without the kit's wiring estimate."""
    gm = p[f"{kind}_gm"] / (1 + s / p[f"{kind}_wc"])
    return (s * p[f"{kind}_cin"], -s * p[f"{kind}_cgd"],
            gm - s * p[f"{kind}_cgd"], p[f"{kind}_go"] + s * p[f"{kind}_cout"])


def tia_y(p, s):
    """TIA inverter with RF and its bridging capacitance cf across it."""
    gf = 1 / p["tia_rf"] + s * p["tia_cf"]
    gm = p["tia_gm"] / (1 + s / p["tia_wc"])
    return (gf + s * p["tia_cgs"], -gf, gm - gf, p["tia_go"] + gf + s * p["tia_cdb"])


def injector_y(p, s):
    """Injector array behind its feed rppd, to ground while FIRE is low."""
    return 1 / (p["inj_r"] + 1 / (s * p["inj_c"]))


def cm_y(p, s, kind="cm"):
    return p[f"{kind}_g"] + s * p[f"{kind}_c"]


def drawn(node):
    """Cells that sit in the drawn BQ2."""
    return section_of(node) == "bq2"


# ----------------------------------------------------------------------------
# Node equations
# ----------------------------------------------------------------------------

def stamp(y, a, b, y2, sign=1):
    """A two-port (y11, y12, y21, y22) from node a to node b, its input
    sides crossed for sign -1."""
    i, j = index(a), index(b)
    y11, y12, y21, y22 = y2
    y[i, i] += y11
    y[i, j] += sign * y12
    y[j, i] += sign * y21
    y[j, j] += y22


def node_capacitance(p):
    """Capacitance of each node to ground, besides the cells' own."""
    c = dict.fromkeys(NODES, 0.0)
    c["in"] += p["mix_c"]
    c["t"] += p["pex_t"] + TOP_WIRE_F
    c["x"] += p["pex_x"] + p["gx_c"]
    c["v1"] += p["pex_v1"] + p["arr_bq2_v1"] + p["g1_c"]
    c["v2"] += p["pex_v2"] + p["arr_bq2_v2"] + TOP_WIRE_F
    c["w1"] += p["arr_bq1_v1"] + p["wire_bq1_v1"]
    c["w2"] += p["arr_bq1_v2"] + p["wire_bq1_v2"] + TOP_WIRE_F
    c["o"] += p["arr_rpole"] + p["wire_rpole"] + p["load_c"]
    return c


def bridges(p):
    """Couplings of the drawn BQ2 between two of its nodes, signed."""
    out = []
    for name, value in p.items():
        parts = name.split("_")
        if parts[0] == "pex" and len(parts) == 3:
            out.append((parts[1], parts[2], value))
    return out


def admittance(p, s):
    """Y of the half circuit at complex frequency s, so that Y v = i."""
    y = np.zeros((len(NODES), len(NODES)), dtype=complex)

    # mixer, injector and TIA
    y[index("in"), index("in")] += 2 / p["mix_r"] + injector_y(p, s)
    stamp(y, "in", "t", tia_y(p, s))

    # filter cells, loads and damping
    for _, units, a, b, crossed in CELLS:
        unit = unit_y(p, s, "drawn" if drawn(b) else "unit")
        if a == b:
            y[index(a), index(a)] += units * sum(unit)
        else:
            stamp(y, a, b, tuple(units * value for value in unit), -1 if crossed else 1)
    for node, cells in CM_CELLS.items():
        y[index(node), index(node)] += cells * cm_y(p, s, "drawncm" if drawn(node) else "cm")
    y[index("x"), index("x")] += 1 / p["gx_r"]
    y[index("v1"), index("v1")] += 1 / p["g1_r"]

    # capacitance
    for node, c in node_capacitance(p).items():
        y[index(node), index(node)] += s * c
    for a, b, c in bridges(p):
        i, j = index(a), index(b)
        y[i, i] += s * abs(c)
        y[j, j] += s * abs(c)
        y[i, j] -= s * c
        y[j, i] -= s * c
    return y


def impedance(p, freq):
    """Z = Y^-1 at each frequency, shape (frequencies, nodes, nodes)."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    return np.array([np.linalg.inv(admittance(p, 2j * math.pi * f)) for f in freq])


# ----------------------------------------------------------------------------
# Gain, bandwidth and shape
# ----------------------------------------------------------------------------

def transimpedance(p, freq):
    """Differential output over the current of one source between INP and
    INN: the half circuit carries that current, and the output is twice
    its p side."""
    return 2 * impedance(p, freq)[:, OUTPUT, INPUT]


def _crossing(freq, magnitude, level):
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError(f"response does not fall to {level:.4g} inside the sweep")
    k = below[0]
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


def bandwidth(p, freq=None, drop_db=3.0103):
    """Frequency where the transimpedance has fallen by drop_db from its
    value at the lowest frequency."""
    if freq is None:
        freq = sweep()
    magnitude = np.abs(transimpedance(p, freq))
    return _crossing(freq, magnitude, magnitude[0] * 10 ** (-drop_db / 20))


def shape_ratios(p, freq=None):
    if freq is None:
        freq = sweep()
    f3 = bandwidth(p, freq)
    return tuple(bandwidth(p, freq, drop) / f3 for drop in (6.0206, 12.0412, 20.0))


def sweep(start=1e6, stop=3e9, per_decade=40):
    """The ac bench's points: decades from start, per_decade each."""
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return start * 10 ** (np.arange(count) / per_decade)


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

def hd3(p, f0=50e6, out_peak=0.150):
    """Third harmonic over the fundamental at the output, for out_peak
    differential at f0. Each cell group's cubic term makes a current at 3 f0
    at its output node, and the TIA's makes a voltage at its output. Returns
    the total (phasors added) and each section's share."""
    z1, z3 = impedance(p, [f0, 3 * f0])
    current = out_peak / abs(2 * z1[OUTPUT, INPUT])
    node = 2 * z1[:, INPUT] * current                # differential phasors at f0
    contributions = {name: 0j for name in SECTIONS}

    # a cubic current drawn into a cell from node k
    def at_output(k, i_half):
        return -2 * z3[OUTPUT, k] * i_half

    for _, units, a, b, _ in CELLS:
        i3 = units * p["unit_a3"] * node[index(a)] ** 3 / 4      # differential
        i3 += units * p["unit_a3out"] * node[index(b)] ** 3 / 4
        contributions[section_of(b)] += at_output(index(b), i3 / 2)
    for name, cells in CM_CELLS.items():
        amplitude = node[index(name)]
        i3 = cells * p["cm_a3"] * amplitude ** 3 / 4
        contributions[section_of(name)] += at_output(index(name), i3 / 2)
    t = index("t")
    v3 = p["tia_k3"] * node[t] ** 3 / 4
    contributions["tia"] += v3 * z3[OUTPUT, t] / z3[t, t]

    total = abs(sum(contributions.values())) / out_peak
    shares = {name: abs(value) / out_peak for name, value in contributions.items()}
    return total, shares


def db(ratio):
    return 20 * math.log10(ratio)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_sources(p, s):
    """Current noise densities of one side, A^2/Hz, as (node, node or None,
    density, section). A source between two nodes flows from the first."""
    kt4 = 4 * BOLTZMANN * (p["temp_c"] + 273.15)
    sources = [("in", None, kt4 * 2 / p["mix_r"], "mixer"),
               ("in", None, kt4 * injector_y(p, s).real, "tia"),
               ("in", "t", kt4 / p["tia_rf"], "tia"),
               ("t", None, p["tia_noise"], "tia"),
               ("x", None, kt4 / p["gx_r"], "bq2"),
               ("v1", None, kt4 / p["g1_r"], "bq2")]
    for _, units, _, b, _ in CELLS:
        sources.append((b, None, units * p["unit_noise"], section_of(b)))
    for node, cells in CM_CELLS.items():
        sources.append((node, None, cells * p["cm_noise"], section_of(node)))
    return sources


def noise_density(p, freq, sources=None):
    """Differential output noise, V^2/Hz, in total and by section. The two
    sides' sources are independent, so each adds 2 |Z|^2 S."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    total = np.zeros(len(freq))
    shares = {}
    for k, f in enumerate(freq):
        s = 2j * math.pi * f
        z = np.linalg.inv(admittance(p, s))[OUTPUT]
        for a, b, density, section in sources or noise_sources(p, s):
            transfer = z[index(a)] - (z[index(b)] if b else 0)
            value = 2 * abs(transfer) ** 2 * density
            total[k] += value
            shares.setdefault(section, np.zeros(len(freq)))[k] += value
    return total, shares


def integrated_noise(p, f_lo=1e6, f_hi=10e9, per_decade=20, sources=None):
    """rms output noise from f_lo to f_hi, V, and each section's share of
    the power."""
    freq = sweep(f_lo, f_hi, per_decade)
    total, shares = noise_density(p, freq, sources)
    power = np.trapezoid(total, freq)
    return math.sqrt(power), {name: np.trapezoid(v, freq) / power for name, v in shares.items()}


def dynamic_range_db(p, out_peak=0.150):
    """The output's peak over the integrated noise, as the specification
    defines it. A sine of that peak gives 3 dB less (its rms)."""
    vn, _ = integrated_noise(p)
    return db(out_peak / vn)


# ----------------------------------------------------------------------------
# Sections and BQ2's Q under excess phase
# ----------------------------------------------------------------------------

SECTION_PORTS = {"tia": ("in", "t"), "bq2": ("t", "v2"), "bq1": ("v2", "w2"),
                 "rpole": ("w2", "o")}


def section_response(p, name, freq):
    """One section's response inside the channel: the TIA's differential
    transimpedance, and each filter section's output over its input."""
    a, b = SECTION_PORTS[name]
    z = impedance(p, freq)[:, :, INPUT]
    if name == "tia":
        return 2 * z[:, index(b)]
    return z[:, index(b)] / z[:, index(a)]


def dominant_pair(coefficients):
    """f0 (Hz) and Q of the complex pole pair nearest the origin of a
    polynomial given lowest order first."""
    roots = np.roots(coefficients[::-1])
    pairs = [r for r in roots if r.imag > 0]
    if not pairs:
        raise ValueError("no complex pole pair")
    pole = min(pairs, key=abs)
    return abs(pole) / (2 * math.pi), abs(pole) / (-2 * pole.real)


def bq2_loop(p, tau):
    """Characteristic polynomial of BQ2 with every cell lagging by tau:
    (s CX + GX)(s C1 + G1) s C2 + g3 g4 (s CX + GX) + g2 g3 g7, each g
    over (1 + s tau), cleared of the lags."""
    y = admittance(p, 2j * math.pi * 1e6)
    w = 2 * math.pi * 1e6
    node = {n: (y[index(n), index(n)].real, y[index(n), index(n)].imag / w)
            for n in ("x", "v1", "v2")}
    (gx, cx), (g1, c1), (_, c2) = node["x"], node["v1"], node["v2"]
    g = {name.split(".")[1]: units * p["drawn_gm"] for name, units, *_ in CELLS
         if name.startswith("bq2.")}
    P = np.polynomial.polynomial
    lag = [1, tau]
    sx, s1, s2 = [gx, cx], [g1, c1], [0, c2]
    poly = P.polymul(P.polymul(P.polymul(sx, s1), s2), P.polypow(lag, 3))
    poly = P.polyadd(poly, P.polymul([g["g3"] * g["g4"]], P.polymul(sx, lag)))
    poly = P.polyadd(poly, [g["g2"] * g["g3"] * g["g7"]])
    return poly, (g1, c1, c2, g["g3"] * g["g4"])


def plain_loop(g1, c1, c2, g34, tau):
    """A plain two-integrator loop: (s C1 + G1) s C2 (1 + s tau)^2 + g3 g4."""
    P = np.polynomial.polynomial
    poly = P.polymul(P.polymul([g1, c1], [0, c2]), P.polypow([1, tau], 2))
    return P.polyadd(poly, [g34])


def q_against_excess_phase(p, ratios=(1e9, 40, 20, 13.6, 10, 7)):
    """BQ2's Q with its outer loop and X node, and a plain loop's of the
    same ideal f0 and Q, as every cell's pole falls from far away to
    ratio times f0. Rows of (ratio, closed-loop Q, plain Q)."""
    closed0, (g1, c1, c2, g34) = bq2_loop(p, 0.0)
    f0, q0 = dominant_pair(closed0)
    # the plain loop's damping for the same Q without lag
    g1_plain = math.sqrt(c1 * c2 * g34) / (q0 * c2)
    rows = []
    for ratio in ratios:
        tau = 1 / (2 * math.pi * f0 * ratio)
        _, q_closed = dominant_pair(bq2_loop(p, tau)[0])
        _, q_plain = dominant_pair(plain_loop(g1_plain, c1, c2, g34, tau))
        rows.append((ratio, q_closed, q_plain))
    return f0, rows


# ----------------------------------------------------------------------------
# Test pulse
# ----------------------------------------------------------------------------

def test_pulse(p, v_inj=0.30, span=16e-9, step=2e-12):
    """Differential output after FIRE steps the injector's plates by v_inj
    in antiphase: the injector is then a Norton source y_inj v_inj / s at
    the input. Returns time and output, one period of span."""
    count = int(round(span / step))
    freq = np.fft.rfftfreq(count, step)
    z = impedance(p, np.maximum(freq, 1.0))[:, OUTPUT, INPUT]
    s = 2j * math.pi * freq
    source = np.empty(len(freq), dtype=complex)
    source[1:] = injector_y(p, s[1:]) * v_inj / s[1:]
    source[0] = v_inj * p["inj_c"]
    output = np.fft.irfft(2 * z * source, count) / step
    return np.arange(count) * step, output


def peak_time(p, **kwargs):
    """The tester's figure: half maximum to peak of the test pulse, and
    the pulse's peak."""
    t, v = test_pulse(p, **kwargs)
    t_half, t_peak, peak = target.peak_timing(t, v)
    return t_peak - t_half, peak
