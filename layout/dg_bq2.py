# =============================================================================
# dg_bq2.py          closed-loop biquad drawn with its trim arrays
# =============================================================================
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -n sg13g2 -r layout/dg_bq2.py

import math
import os

import klayout.db as db

# -----------------------------------------------------------------------------
# Schematic values (circuits/dg_bq2.spice and the cells below it)
# -----------------------------------------------------------------------------
GM_L        = 0.18      # unit transconductor, dg_gm
GM_WN       = 2.0
GM_WP       = 5.0
GM_RS_W     = 0.5
GM_RS_L     = 2.0
CM_L        = 0.18      # common-mode cell, dg_cm
CM_WN       = 1.0
CM_WP       = 2.5
CM_WX       = 1.12
SWITCH_W    = 1.0       # array switch, one finger per unit capacitor
SWITCH_L    = 0.13

# Transistor rows, left to right, the cells of one group side by side:
# kind, name, cells, then the nets of a unit transconductor (input p and n,
# output p and n), of a unit whose outputs are tied to its inputs (p, n),
# of a common-mode cell (node a and b), or of an rppd pair (width, length,
# node p and n, far end). A crossed group takes its n net on its p input.
# The lower row is drawn upside down, so the rows meet at their vss rails.
# The units of each node stand together, x's at the left, v1's where g2
# ends and v2's at the right, and a group split between the rows has both
# halves at the same place.
LOWER_ROW = [
    ("gm",   "g0",   9, "inn",  "inp",  "xp",   "xn"),
    ("gm",   "g7",   2, "f7p",  "f7n",  "xp",   "xn"),
    ("gm",   "g2",   4, "xn",   "xp",   "v1p",  "v1n"),
    ("gm",   "g4",   4, "f4p",  "f4n",  "v1p",  "v1n"),
    ("gm",   "g3",   2, "v1n",  "v1p",  "outp", "outn"),
    ("cm",   "cm2",  2, "outp", "outn"),
    ("tied", "rf",   4, "ref",  "ref"),
]
UPPER_ROW = [
    ("gm",   "g0",   6, "inn",  "inp",  "xp",   "xn"),
    ("res",  "rx",   1, 4.0,    2.72,   "xp",   "xn",  "ref"),
    ("gm",   "g7",   2, "f7p",  "f7n",  "xp",   "xn"),
    ("gm",   "g2",   4, "xn",   "xp",   "v1p",  "v1n"),
    ("res",  "r1",   1, 2.0,    7.7,    "v1p",  "v1n", "ref"),
    ("cm",   "cm1",  1, "v1p",  "v1n"),
    ("gm",   "g3",   2, "v1n",  "v1p",  "outp", "outn"),
    ("cm",   "cm2",  2, "outp", "outn"),
    ("tied", "rf",   4, "ref",  "ref"),
]

# Trim arrays above the upper row: node p and n, unit and fixed part
ARRAYS = [
    ("v1p",  "v1n",  3.0,   1.145),
    ("outp", "outn", 3.3,   1.145),
]

# Units of one side's array, top row first, from the outer column inward:
# the bit of each unit, or . for a place left empty. The other side is the
# mirror image. Units of one bit that stand side by side share one Metal5
# plate, and every block of a bit leaves toward the outer edge, where its
# switch stands. Bits 1 to 3 have their centroid at the side's centre, and
# the single unit of bit 0 stands at the outer edge.
ARRAY_PATTERN = [
    "3 3 3 3",
    "2 2 1 .",
    "0 1 2 2",
    "3 3 3 3",
]

# Decoupling column at the right, bottom first: top plate net and size.
# The ref capacitor ties to the lower row's ref track and the vf ones to
# the upper row's rail, so that their lines stay apart.
DECAPS = [
    ("ref", 26.0),
    ("vf",  26.0),
    ("vf",  26.0),
]

# Metal4 tracks over each row, from its vss rail toward its vf rail, in
# the cell's own heights. Each node runs only over its own units, close to
# the pins at GATE_Y and DRAIN_Y, and a vss track separates its sides.
# Nets on one track must not overlap along it, and no track may cross the
# common-mode cells' joins (CM_JOIN_Y).
ROW_TRACKS = [
    (1.8,  "v1p"),
    (3.0,  "vss"),
    (4.2,  "v1n"),
    (5.4,  "xp",   "outp"),
    (6.6,  "vss"),
    (7.8,  "xn",   "outn"),
    (11.6, "ref"),
    (12.8, "inp",  "f7p",  "f4p"),
    (14.0, "inn",  "f7n",  "f4n"),
]

# Code channel between the upper row and the arrays
ARRAY_CHANNEL = [
    ("c0",),
    ("c1",),
    ("c2",),
    ("c3",),
    ("vss",),
]

OUTPUT = "build/layout/dg_bq2.gds"
TOP    = "dg_bq2"
PORTS  = ["inp", "inn", "outp", "outn", "f4p", "f4n", "f7p", "f7n", "c0", "c1", "c2", "c3"]

# -----------------------------------------------------------------------------
# Layers and primitives
# -----------------------------------------------------------------------------
LAYERS = {
    "Activ":  (1, 0),   "GatPoly": (5, 0),   "Cont":   (6, 0),
    "pSD":    (14, 0),  "NWell":   (31, 0),  "Metal1": (8, 0),
    "Via1":   (19, 0),  "Metal2":  (10, 0),  "Via2":   (29, 0),
    "Metal3": (30, 0),  "Via3":    (49, 0),  "Metal4": (50, 0),
    "Via4":   (66, 0),  "Metal5":  (67, 0),  "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
LABEL_PURPOSE = 25
PAD    = 0.19           # half of a landing pad; 0.38 square meets Mn.d
GRID   = 0.005

layout = db.Layout()
layout.dbu = 0.001
variants = {}


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(name)).insert(box)


def cut(cell, name, x, y, half):
    """A square via cut, centred on the grid so that its size is exact."""
    x, y = snap(x), snap(y)
    rect(cell, name, x - half, y - half, x + half, y + half)


def device(name, **params):
    """One PCell variant of the kit, made once."""
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        values = {k: (f"{v:g}u" if isinstance(v, float) else v) for k, v in params.items()}
        variants[key] = layout.create_cell(name, "SG13_dev", values)
    return variants[key]


def extent(cell, name):
    """Bounding box of one layer of a cell, in um."""
    return db.Region(cell.begin_shapes_rec(layer(name))).bbox().to_dtype(layout.dbu)


def place(parent, child, x, y, mirror=False, flip=False):
    """An instance at (x, y), mirrored left to right or flipped upside down."""
    x, y = snap(x), snap(y)
    if mirror:
        trans = db.DCplxTrans(1, 180, True, x, y)
    else:
        trans = db.DCplxTrans(1, 0, flip, x, y)
    parent.insert(db.DCellInstArray(child.cell_index(), trans))


def via(cell, x, y, bottom, top, columns=1, rows=1, pads=True):
    """A via stack from the kit. Its own landings are too small for the area
    rule where no wire continues, so pads are added from Metal2 up."""
    stack = device("via_stack", b_layer=bottom, t_layer=top,
                   vn_columns=columns, vn_rows=rows)
    x, y = snap(x), snap(y)
    place(cell, stack, x, y)
    if pads:
        low, high = METALS.index(bottom), METALS.index(top)
        for name in METALS[max(low, 1):min(high, 4) + 1]:
            rect(cell, name, x - PAD, y - PAD, x + PAD, y + PAD)


def top_via(cell, x, y):
    """TopVia1 with its Metal5 and TopMetal1 landing."""
    x, y = snap(x), snap(y)
    cut(cell, "TopVia1", x, y, 0.21)
    rect(cell, "Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    rect(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def label(cell, name, text, x, y):
    number, _ = LAYERS[name]
    cell.shapes(layout.layer(number, LABEL_PURPOSE)).insert(db.DText(text, x, y))

# -----------------------------------------------------------------------------
# Row cells: inverter columns in mirrored pairs, rppd pairs
# -----------------------------------------------------------------------------
# Heights are shared by every cell in a row, so the rails, wells and taps
# abut. Each column has its source on the outer side and its drain toward
# the pair's centre, where the well tie sits. Pins are near the vss rail,
# which faces the other row.
PAIR_PITCH  = 4.6
PAIR_CENTRE = 2.3
COLUMN_X    = 0.64      # active edge of the left column
VSS_RAIL    = (0.0, 1.0)
PTAP_Y      = 0.3
RN_Y        = 1.7       # lower degeneration resistor body
NMOS_Y      = 4.65
DRAIN_Y     = 6.0
GATE_Y      = 7.0
PMOS_Y      = 7.35
RP_Y        = 13.6      # upper resistor clears the pMOS's pSD by 0.31 (EXTB.c)
VF_RAIL     = (16.5, 17.5)
NTAP_Y      = (8.5, 11.5)
CM_JOIN_Y   = (9.4, 10.6)   # common-mode cell's joins of a and b
GATE_LINE   = -0.09     # Metal3 lines leave a column here, spread evenly
DRAIN_LINE  = 1.06      # over the pair so that they couple little
RES_Y       = 2.5       # rppd body of a resistor pair
RES_GAP     = 1.2       # between the pair's EXTBlocks, for the far end line
ROW_HEIGHT  = VF_RAIL[1]


def column(cell, x, mirror, wn, wp, length, resistor, tied=False):
    """One inverter, optionally degenerated at both sources. Returns its gate
    and drain pin, or the gate pin alone where the drain is tied to it."""
    def at(u):
        return x - u if mirror else x + u

    def box(name, u1, y1, u2, y2):
        rect(cell, name, at(u1), y1, at(u2), y2)

    place(cell, device("nmos", w=wn, l=length, ng="1"), x, NMOS_Y, mirror)
    place(cell, device("pmos", w=wp, l=length, ng="1"), x, PMOS_Y, mirror)
    nmos_top, pmos_top = NMOS_Y + wn, PMOS_Y + wp

    # gate
    box("GatPoly", 0.34, nmos_top, 0.52, PMOS_Y)
    box("GatPoly", 0.03, GATE_Y - 0.15, 0.52, GATE_Y + 0.15)
    box("Cont", 0.11, GATE_Y - 0.08, 0.27, GATE_Y + 0.08)
    box("Metal1", 0.04, GATE_Y - 0.16, 0.34, GATE_Y + 0.16)
    via(cell, at(0.19), GATE_Y, "Metal1", "Metal2")
    box("Metal2", GATE_LINE - PAD, GATE_Y - PAD, 0.38, GATE_Y + PAD)
    via(cell, at(GATE_LINE), GATE_Y, "Metal2", "Metal3")

    # drain
    box("Metal1", 0.63, nmos_top, 0.79, PMOS_Y)
    via(cell, at(0.71), DRAIN_Y, "Metal1", "Metal2")
    if tied:
        box("Metal2", 0.2, DRAIN_Y - PAD, 0.9, GATE_Y + PAD)
    else:
        box("Metal2", 0.52, DRAIN_Y - PAD, DRAIN_LINE + PAD, DRAIN_Y + PAD)
        via(cell, at(DRAIN_LINE), DRAIN_Y, "Metal2", "Metal3")

    # sources
    if resistor:
        body = device("rppd", w=GM_RS_W, l=resistor)
        place(cell, body, at(-0.1), RN_Y, mirror)
        place(cell, body, at(-0.1), RP_Y, mirror)
        box("Metal1", 0.07, RN_Y + resistor + 0.13, 0.23, NMOS_Y)
        box("Metal1", 0.07, VSS_RAIL[1], 0.23, RN_Y - 0.13)
        box("Metal1", 0.07, pmos_top, 0.23, RP_Y - 0.13)
        box("Metal1", 0.07, RP_Y + resistor + 0.13, 0.23, VF_RAIL[0])
    else:
        box("Metal1", 0.07, VSS_RAIL[1], 0.23, NMOS_Y)
        box("Metal1", 0.07, pmos_top, 0.23, VF_RAIL[0])
    if tied:
        return [(at(GATE_LINE), GATE_Y)]
    return [(at(GATE_LINE), GATE_Y), (at(DRAIN_LINE), DRAIN_Y)]


def rails(cell, x0, width, well):
    """Row rails, substrate tap and, for transistor cells, the well."""
    for y1, y2 in (VSS_RAIL, VF_RAIL):
        rect(cell, "Metal1", x0, y1, x0 + width, y2)
        rect(cell, "Metal2", x0, y1, x0 + width, y2)
        for k in range(round(width / PAIR_PITCH)):
            via(cell, x0 + (k + 0.5) * PAIR_PITCH, (y1 + y2) / 2, "Metal1", "Metal2",
                columns=8, rows=2, pads=False)
    place(cell, device("ptap1", w=width, l=0.4), x0, PTAP_Y)
    if well:
        rect(cell, "NWell", x0, PMOS_Y - 0.31, x0 + width, PMOS_Y + GM_WP + 0.31)
        place(cell, device("ntap1", w=1.0, l=NTAP_Y[1] - NTAP_Y[0]), x0 + PAIR_CENTRE - 0.5, NTAP_Y[0])
        rect(cell, "Metal1", x0 + PAIR_CENTRE - 0.2, NTAP_Y[1] - 0.5, x0 + PAIR_CENTRE + 0.2, VF_RAIL[0])


def pair(cell, x0, left, right):
    """Two mirrored columns with the well tie between them, rails included."""
    pins = []
    pins += column(cell, x0 + COLUMN_X, False, *left)
    pins += column(cell, x0 + 2 * PAIR_CENTRE - COLUMN_X, True, *right)
    rails(cell, x0, PAIR_PITCH, True)
    return pins


def gm_cell():
    """dg_gm: two degenerated inverters. Pins: inp, outp, inn, outn."""
    cell = layout.create_cell("dg_gm")
    half = (GM_WN, GM_WP, GM_L, GM_RS_L)
    return cell, pair(cell, 0.0, half, half), 1


def tied_cell():
    """dg_gm with each output on its own input. Pins: p, n."""
    cell = layout.create_cell("dg_gm_tied")
    half = (GM_WN, GM_WP, GM_L, GM_RS_L, True)
    return cell, pair(cell, 0.0, half, half), 1


CM_LINES = []       # the common-mode cell's own Metal3: node, x, y1, y2


def cm_cell():
    """dg_cm: self-connected and cross-coupled inverters on nodes a and b.
    The pins of each node join on Metal4 inside the cell. Pins: a, b."""
    cell = layout.create_cell("dg_cm")
    plain = (CM_WN, CM_WP, CM_L, None, True)
    cross = (CM_WX * CM_WN, CM_WX * CM_WP, CM_L, None)
    a1, b1, a2 = pair(cell, 0.0, plain, cross)
    a3, b2, b3 = pair(cell, PAIR_PITCH, cross, plain)
    for node, (pins, y) in enumerate((((a1, a2, a3), CM_JOIN_Y[0]), ((b1, b2, b3), CM_JOIN_Y[1]))):
        for px, py in pins:
            rect(cell, "Metal3", px - 0.1, py, px + 0.1, y + 0.15)
            CM_LINES.append((node, px, py, y + 0.15))
            via(cell, px, y, "Metal3", "Metal4", pads=False)
        rect(cell, "Metal4", pins[0][0] - 0.15, y - 0.15, pins[-1][0] + 0.15, y + 0.15)
    return cell, [a1, b3], 2


def res_cell(width, length):
    """A mirrored pair of rppd with their far ends joined. Pins: node p, far
    end, node n."""
    cell = layout.create_cell(f"dg_rppd_{width:g}x{length:g}".replace(".", "p"))
    pairs = math.ceil((2 * width + 0.4 + RES_GAP + 1.0) / PAIR_PITCH)
    centre = pairs * PAIR_PITCH / 2
    body = device("rppd", w=width, l=length)
    near, far = RES_Y - 0.28, RES_Y + length + 0.28
    left = centre - RES_GAP / 2 - 0.2 - width
    place(cell, body, left, RES_Y)
    place(cell, body, 2 * centre - left, RES_Y, mirror=True)

    # far ends
    heads = (left + width / 2, 2 * centre - left - width / 2)
    for x in heads:
        via(cell, x, far, "Metal1", "Metal2", columns=2, pads=False)
    rect(cell, "Metal2", heads[0] - 0.3, far - 0.2, heads[1] + 0.3, far + 0.2)
    via(cell, line_place(centre), far, "Metal2", "Metal3", pads=False)

    # near ends
    pins = []
    for x in heads:
        x = line_place(x)
        via(cell, x, near, "Metal1", "Metal3")
        pins.append((x, near))
    rails(cell, 0.0, pairs * PAIR_PITCH, False)
    return cell, [pins[0], (line_place(centre), far), pins[1]], pairs


def line_place(x):
    """The nearest of the places where a pair's lines leave, so that a
    resistor's lines fall in step with the transistors'."""
    places = [k * PAIR_PITCH + COLUMN_X + u for k in range(-1, 20) for u in (GATE_LINE, DRAIN_LINE)]
    places += [k * PAIR_PITCH + PAIR_CENTRE * 2 - COLUMN_X - u for k in range(-1, 20) for u in (GATE_LINE, DRAIN_LINE)]
    return min(places, key=lambda p: abs(p - x))

# -----------------------------------------------------------------------------
# Trim array: both sides of one node
# -----------------------------------------------------------------------------
# The p side stands on the left and the n side on the right, in mirror
# image, with a column of dummies on vss between them and a ring of dummies
# around. The dummies below the units are on the node, so that the column
# stripes join on a TopMetal1 bus over them, and all others are on vss.
# Each side's switches stand beyond its outer ring column, and the bottom
# plates reach them on Metal2, which couples little to the plates above.
PLATE           = 0.6       # Metal5 beyond MIM
BIT_GAP         = 1.5       # between plates of different nets
STRIPE          = 1.64      # top plate stripe, the least that TM1.a allows
EXIT_IN         = 0.3       # exit via inside a block's outer plate edge
EXIT_STEP       = 1.4       # between the exits of one row
COLLECTOR_X     = -1.5      # first bit collector, then one every COLLECTOR_STEP
COLLECTOR_STEP  = 0.7
COLLECTOR_ORDER = "3210"
SWITCH_X        = -4.1      # right edge of the switches
VSS_X           = -9.1      # vss line, beyond the widest switch
GATE_X          = -9.8      # first code line
LINE_STEP       = 0.6
LINE_W          = 0.26
NODE_PLACE      = 2         # node exit under this unit column, counted inward


def switch(cell, at, y, fingers, collector, gate, vss):
    """One NMOS switch, right-aligned at SWITCH_X; drain to its collector line."""
    width = 0.3 + 0.51 * fingers
    x0 = SWITCH_X - width
    mirrored = at(1) < at(0)
    place(cell, device("nmos", w=fingers * SWITCH_W, l=SWITCH_L, ng=str(fingers)), at(x0), y, mirrored)

    def box(name, u1, y1, u2, y2):
        rect(cell, name, at(u1), y1, at(u2), y2)

    # gate bar
    last = x0 + 0.47 + 0.51 * (fingers - 1)
    bar = y + SWITCH_W + 0.18
    box("GatPoly", x0 + 0.2, bar, max(last, x0 + 0.6), bar + 0.3)
    box("Cont", x0 + 0.32, bar + 0.07, x0 + 0.48, bar + 0.23)
    box("Metal1", x0 + 0.25, bar, x0 + 0.65, bar + 0.3)
    via(cell, at(x0 + 0.4), bar + 0.15, "Metal1", "Metal2")
    box("Metal2", gate, bar - 0.04, x0 + 0.4, bar + 0.34)
    via(cell, at(gate), bar + 0.15, "Metal2", "Metal3", pads=False)

    # sources to the tap below, then to vss
    place(cell, device("ptap1", w=width, l=0.4), at(SWITCH_X) if mirrored else at(x0), y - 1.0)
    for k in range(0, fingers + 1, 2):
        box("Metal1", x0 + 0.07 + 0.51 * k, y - 0.8, x0 + 0.23 + 0.51 * k, y)
    box("Metal1", min(x0, vss - 0.19), y - 0.93, max(SWITCH_X, vss + 0.19), y - 0.67)
    via(cell, at(vss), y - 0.8, "Metal1", "Metal3")

    # drains
    drain = y + SWITCH_W / 2
    for k in range(1, fingers + 1, 2):
        via(cell, at(x0 + 0.15 + 0.51 * k), drain, "Metal1", "Metal2", pads=False)
    box("Metal2", x0 + 0.15 + 0.51, drain - 0.15, collector, drain + 0.15)
    via(cell, at(collector), drain, "Metal2", "Metal3", pads=False)
    return drain


def runs(row):
    """Blocks of one row, outer first: (bit, first place, last place)."""
    blocks = []
    for index, bit in enumerate(row):
        if blocks and blocks[-1][0] == bit and blocks[-1][2] == index - 1:
            blocks[-1] = (bit, blocks[-1][1], index)
        else:
            blocks.append((bit, index, index))
    return [block for block in blocks if block[0] != "."]


def array_pair(unit, fixed):
    """Both sides of one node's array. Returns the cell and its terminals,
    (name, x, y) where a Metal3 line leaves downward."""
    cell = layout.create_cell(f"dg_capbank_{unit:g}".replace(".", "p"))
    grid = [row.split() for row in reversed(ARRAY_PATTERN)]
    rows, places = len(grid), len(grid[0])
    pitch = unit + 2 * PLATE + BIT_GAP
    gap = pitch - unit
    columns = 2 * places + 3
    top_row = rows + 1
    centre = ((columns - 1) * pitch + unit) / 2
    vss_columns = [0, places + 1, columns - 1]
    unit_cell = device("cmim", w=unit, l=unit)
    patch = extent(unit_cell, "TopMetal1")
    high = max(patch.top, unit / 2 + STRIPE / 2)
    low = min(patch.bottom, unit / 2 - STRIPE / 2)

    def mirror(side):
        return (lambda u: u) if side == "p" else (lambda u: 2 * centre - u)

    def box(side, name, x1, y1, x2, y2):
        at = mirror(side)
        rect(cell, name, at(x1), y1, at(x2), y2)

    def unit_x(place):
        return (1 + place) * pitch

    # units and dummies, every one its own instance
    for j in range(columns):
        side_place = j - 1 if j <= places else columns - 2 - j
        for i in range(top_row + 1):
            empty = 1 <= i <= rows and j not in vss_columns and grid[i - 1][side_place] == "."
            if not empty:
                place(cell, unit_cell, j * pitch, i * pitch)

    # vss ring and column, plates merged and tied to stripes and a bar
    for j in vss_columns:
        x = j * pitch
        rect(cell, "Metal5", x - PLATE, -PLATE, x + unit + PLATE, top_row * pitch + unit + PLATE)
        rect(cell, "TopMetal1", x + unit / 2 - STRIPE / 2, low, x + unit / 2 + STRIPE / 2, top_row * pitch + high)
        for i in range(top_row):
            cut(cell, "TopVia1", x + unit / 2, i * pitch + unit + gap / 2, 0.21)
    y = top_row * pitch
    rect(cell, "Metal5", -PLATE, y - PLATE, (columns - 1) * pitch + unit + PLATE, y + unit + PLATE)
    rect(cell, "TopMetal1", unit / 2, y + unit / 2 - STRIPE / 2,
         (columns - 1) * pitch + unit / 2, y + unit / 2 + STRIPE / 2)
    for j in range(columns - 1):
        cut(cell, "TopVia1", j * pitch + unit + gap / 2, y + unit / 2, 0.21)

    # fixed part below the outer unit column, its plate on the ring's
    fixed_cell = device("cmim", w=fixed, l=fixed)
    fixed_patch = extent(fixed_cell, "TopMetal1")
    fixed_x = unit_x(0) + unit / 2 - fixed / 2
    fixed_y = -2 * PLATE - BIT_GAP - fixed
    stack_y = fixed_y - PLATE - 1.0

    terminals = []
    for side in ("p", "n"):
        at = mirror(side)
        collectors = {bit: COLLECTOR_X - k * COLLECTOR_STEP for k, bit in enumerate(COLLECTOR_ORDER)}

        # node plate under the units, with the bus over it
        box(side, "Metal5", unit_x(0) - PLATE, -PLATE, unit_x(places - 1) + unit + PLATE, unit + PLATE)
        box(side, "TopMetal1", unit_x(0) + min(patch.left, 0.0), min(patch.bottom, 0.0),
            unit_x(places - 1) + max(patch.right, unit), max(patch.top, unit))
        for k in range(places - 1):
            cut(cell, "TopVia1", at(unit_x(k) + unit + gap / 2), unit / 2, 0.21)
        node_x = at(unit_x(NODE_PLACE) + unit / 2)
        via(cell, node_x, unit / 2, "Metal3", "Metal5")
        terminals.append((side, node_x, unit / 2))

        # top plate stripes, each up to its column's last unit
        for k in range(places):
            last = max(i + 1 for i in range(rows) if grid[i][k] != ".")
            x = unit_x(k) + unit / 2
            box(side, "TopMetal1", x - STRIPE / 2, unit / 2, x + STRIPE / 2, last * pitch + high)

        # bit blocks on shared plates, each with its exit toward the outer
        # edge, those further in passing under the outer blocks on Metal2
        exits = {}
        step = min(EXIT_STEP, unit / 2 + PLATE - 0.3)
        for i in range(1, rows + 1):
            blocks = runs(grid[i - 1])
            for k, (bit, first, last) in enumerate(blocks):
                y = i * pitch
                box(side, "Metal5", unit_x(first) - PLATE, y - PLATE, unit_x(last) + unit + PLATE, y + unit + PLATE)
                exit_y = y + unit / 2 + step * ((len(blocks) - 1) / 2 - k)
                exit_x = unit_x(first) - PLATE + EXIT_IN
                via(cell, at(exit_x), exit_y, "Metal2", "Metal5")
                box(side, "Metal2", collectors[bit], exit_y - 0.15, exit_x, exit_y + 0.15)
                via(cell, at(collectors[bit]), exit_y, "Metal2", "Metal3", pads=False)
                exits.setdefault(bit, []).append(exit_y)

        # fixed part, its joint up to the bus and its plate across to the ring
        place(cell, fixed_cell, fixed_x if side == "p" else at(fixed_x + fixed), fixed_y)
        x = unit_x(0) + unit / 2
        box(side, "TopMetal1", x - STRIPE / 2, fixed_y + min(fixed_patch.bottom, fixed / 2 - STRIPE / 2),
            x + STRIPE / 2, unit / 2)
        box(side, "Metal5", -PLATE, fixed_y - PLATE, unit + PLATE, 0.0)
        box(side, "Metal5", unit, fixed_y + fixed / 2 - 0.4, fixed_x, fixed_y + fixed / 2 + 0.4)
        via(cell, at(unit / 2), unit / 2, "Metal3", "Metal5")
        terminals.append(("vss", at(unit / 2), unit / 2))

        # switches in the gaps between rows, each next to its exits
        free = [i * pitch + unit + gap / 2 for i in range(top_row)]
        tops = []
        for bit in sorted(exits, reverse=True):
            middle = (min(exits[bit]) + max(exits[bit])) / 2
            drain_y = min(free, key=lambda g: abs(g - middle))
            free.remove(drain_y)
            y = drain_y - SWITCH_W / 2
            gate = GATE_X - int(bit) * LINE_STEP
            switch(cell, at, y, 2 ** int(bit), collectors[bit], gate, VSS_X)
            ys = exits[bit] + [drain_y]
            box(side, "Metal3", collectors[bit] - 0.15, min(ys) - 0.15, collectors[bit] + 0.15, max(ys) + 0.15)
            rect(cell, "Metal3", at(gate) - LINE_W / 2, stack_y, at(gate) + LINE_W / 2, y + SWITCH_W + 0.48)
            terminals.append((f"c{bit}", at(gate), stack_y))
            tops.append(y - 0.65)
        rect(cell, "Metal3", at(VSS_X) - LINE_W / 2, stack_y, at(VSS_X) + LINE_W / 2, max(tops))
        terminals.append(("vss", at(VSS_X), stack_y))
    return cell, terminals

# -----------------------------------------------------------------------------
# Decoupling column
# -----------------------------------------------------------------------------
def decap_cell():
    """The decoupling capacitors stacked, their plates joined on vss. Each
    top plate lands on Metal3 on the left; the vf plates also join on a
    TopMetal1 spine on the right. Returns the cell and its ties (net, x, y)."""
    cell = layout.create_cell("dg_decap")
    widest = max(size for _, size in DECAPS)
    spine_x = widest + PLATE + 0.7
    y, ties, centres = 0.0, [], []
    for net, size in DECAPS:
        cap = device("cmim", w=size, l=size)
        place(cell, cap, 0.0, y)
        top = extent(cap, "TopMetal1")
        tie = (-PLATE - 0.21 - 0.31, y + size / 2)
        rect(cell, "TopMetal1", tie[0] - 0.82, tie[1] - 0.82, top.left + 1.0, tie[1] + 0.82)
        top_via(cell, *tie)
        via(cell, *tie, "Metal3", "Metal5")
        ties.append((net, *tie))
        if net == "vf":
            centres.append(tie[1])
            rect(cell, "TopMetal1", top.right - 1.0, tie[1] - 0.82, spine_x + 1.64, tie[1] + 0.82)
        y += size + 2 * PLATE + 1.0
    rect(cell, "Metal5", -PLATE, -PLATE, widest + PLATE, y - 1.0 - PLATE)
    rect(cell, "TopMetal1", spine_x, min(centres) - 0.82, spine_x + 1.64, max(centres) + 0.82)
    return cell, ties


# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------
TRACK_PITCH  = 1.2
BUS_W        = 0.3
ROW_GAP      = 1.0                  # between the rows' vss rails
CHANNEL_GAP  = 0.8                  # row edge to the first array code track
ARRAY_GAP    = 7.0                  # array origin above the last track
ARRAY_SPACE  = 2.0                  # between arrays
DECAP_GAP    = 3.0                  # decoupling beyond the last array
DROP_W       = 0.2
LINE_CLEAR   = 0.5                  # centre to centre, pads included
LINK_STEP    = 0.05

# First array's left edge, so that both arrays stand over v1's and v2's units
ARRAY_X      = 9.0


class Lines:
    """Vertical Metal3 lines of the top cell, checked against each other,
    and the span of each net along each of its tracks."""

    def __init__(self, cell, tracks):
        self.cell, self.drawn, self.spans, self.tracks = cell, [], {}, tracks

    def clear(self, net, x, y1, y2, merge=True):
        """Whether a line there keeps clear of the other nets' lines, and
        of its own net's unless it may merge with them."""
        x, y1, y2 = snap(x), min(y1, y2), max(y1, y2)
        for other, ox, oy1, oy2 in self.drawn:
            # short lines are drawn as wide as their pads
            reach = LINE_CLEAR + 0.1 * (oy2 - oy1 < 0.75 or y2 - y1 < 0.75)
            if round(abs(ox - x), 3) < reach and y1 < oy2 + 0.6 and oy1 < y2 + 0.6 and (other != net or not merge):
                return False
        return True

    def add(self, net, x, y1, y2, merge=True):
        """Draw a line from a pin at (x, y1) and return its x, which moves
        onto a close line of the same net so that their vias coincide."""
        pin, x, y1, y2 = y1, snap(x), min(y1, y2), max(y1, y2)
        if not self.clear(net, x, y1, y2, merge):
            raise ValueError(f"Metal3 line of {net} at x {x:.2f} runs into another net")
        close = [ox for other, ox, oy1, oy2 in self.drawn
                 if round(abs(ox - x), 3) < LINE_CLEAR and y1 < oy2 + 0.6 and oy1 < y2 + 0.6]
        if close:
            low, high = (y1 - 0.15, y1 + 0.1) if pin == y1 else (y2 - 0.1, y2 + 0.15)
            rect(self.cell, "Metal3", min(x, close[0]) - DROP_W / 2, low,
                 max(x, close[0]) + DROP_W / 2, high)
            x = close[0]
        self.drawn.append((net, x, y1, y2))
        # A short line is as wide as its pads, which would leave a notch.
        width = 2 * PAD if y2 - y1 < 0.75 else DROP_W
        rect(self.cell, "Metal3", x - width / 2, y1 - 0.15, x + width / 2, y2 + 0.15)
        return x

    def free(self, net, x, y1, y2, step):
        """Draw a line at the first free place from x on, in steps."""
        for k in range(400):
            if self.clear(net, x + k * step, y1, y2, merge=False):
                return self.add(net, x + k * step, y1, y2, merge=False)
        raise ValueError(f"no free place for the line of {net}")

    def reach(self, net, x, y):
        """Extend the net's track at height y to x."""
        self.spans.setdefault((net, snap(y)), []).append(x)

    def to_track(self, net, x, y):
        """A line from (x, y) to the net's nearest track, with its via."""
        target = min(self.tracks[net], key=lambda t: abs(t - y))
        line_x = self.add(net, x, y, target)
        via(self.cell, line_x, target, "Metal3", "Metal4", pads=False)
        self.reach(net, line_x, target)

    def jog_to_track(self, net, x, y, jog_y):
        """A line from (x, y) that jogs on Metal2 at jog_y to the nearest x
        where it can run down to the net's track."""
        target = min(self.tracks[net], key=lambda t: abs(t - jog_y))
        x = snap(x)
        if self.clear(net, x, y, target, merge=False):
            self.to_track(net, x, y)
            return
        for k in range(12, 200):
            for free in (x + 0.05 * k, x - 0.05 * k):
                if self.clear(net, free, jog_y, target, merge=False):
                    self.add(net, x, y, jog_y)
                    via(self.cell, x, jog_y, "Metal2", "Metal3", pads=False)
                    via(self.cell, free, jog_y, "Metal2", "Metal3", pads=False)
                    rect(self.cell, "Metal2", min(x, free) - 0.15, jog_y - 0.15, max(x, free) + 0.15, jog_y + 0.15)
                    self.to_track(net, free, jog_y)
                    return
        raise ValueError(f"no free place for the line of {net} near x {x:.2f}")

    def link(self, net, low, high):
        """One line joining the net's tracks at heights low and high, at the
        free place nearest the middle of what both tracks reach."""
        xs = self.spans[(net, snap(low))] + self.spans[(net, snap(high))]
        left = max(min(self.spans[(net, snap(low))]), min(self.spans[(net, snap(high))]))
        right = min(max(self.spans[(net, snap(low))]), max(self.spans[(net, snap(high))]))
        if left > right:
            left, right = min(xs), max(xs)
        middle = snap((left + right) / 2)
        for k in range(round((right - left) / LINK_STEP) + 1):
            for x in (middle + k * LINK_STEP, middle - k * LINK_STEP):
                if left <= x <= right and self.clear(net, x, low, high, merge=False):
                    self.add(net, x, low, high, merge=False)
                    for y in (low, high):
                        via(self.cell, x, y, "Metal3", "Metal4", pads=False)
                        self.reach(net, x, y)
                    return
        raise ValueError(f"no free place to join the tracks of {net}")


def place_row(top, lines, cells, groups, y, flipped):
    """One transistor row with its lines to its own tracks. Returns the cell
    boundaries and the row's end."""
    x = 0.0
    boundaries = []
    for kind, _, count, *nets in groups:
        if kind == "res":
            width, length, node_p, node_n, far = nets
            key = ("res", width, length)
            if key not in cells:
                cells[key] = res_cell(width, length)
            cell, pins, size = cells[key]
            nets = [node_p, far, node_n]
        else:
            cell, pins, size = cells[kind]
            if kind == "gm":
                in_p, in_n, out_p, out_n = nets
                nets = [in_p, out_p, in_n, out_n]
        for _ in range(count):
            place(top, cell, x, y + ROW_HEIGHT if flipped else y, flip=flipped)
            if kind == "cm":
                for node, px, y1, y2 in CM_LINES:
                    height = [y + (ROW_HEIGHT - v if flipped else v) for v in (y1, y2)]
                    lines.drawn.append((nets[node], x + px, min(height), max(height)))
            for (px, py), net in zip(pins, nets):
                lines.to_track(net, x + px, y + (ROW_HEIGHT - py if flipped else py))
            boundaries += [x + k * PAIR_PITCH for k in range(size)]
            x += size * PAIR_PITCH
    boundaries.append(x)
    return boundaries, x


def row_height(y, flipped, height):
    """A height inside a row, given from its vss rail, in the top cell."""
    return y + (ROW_HEIGHT - height if flipped else height)


def vss_drops(top, lines, boundaries, y, flipped):
    """A row's vss rail to its vss tracks, at free cell boundaries."""
    rail = row_height(y, flipped, sum(VSS_RAIL) / 2)
    targets = [row_height(y, flipped, height) for height, *nets in ROW_TRACKS if "vss" in nets]
    far = max(targets, key=lambda t: abs(t - rail))
    drops = 0
    for bx in boundaries:
        try:
            lines.add("vss", bx, rail, far, merge=False)
        except ValueError:
            continue
        via(top, bx, rail, "Metal2", "Metal3", pads=False)
        for target in targets:
            via(top, bx, target, "Metal3", "Metal4", pads=False)
            lines.reach("vss", bx, target)
        drops += 1
    assert drops >= 4, f"only {drops} vss drops"


def assemble():
    top = layout.create_cell(TOP)
    cells = {"gm": gm_cell(), "tied": tied_cell(), "cm": cm_cell()}

    # heights: the lower row upside down, its vss rail facing the upper's
    upper_y = ROW_HEIGHT + ROW_GAP
    array_channel_y = upper_y + ROW_HEIGHT + CHANNEL_GAP
    array_y = array_channel_y + (len(ARRAY_CHANNEL) - 1) * TRACK_PITCH + ARRAY_GAP
    tracks = {}
    for height, *nets in ROW_TRACKS:
        for net in nets:
            tracks.setdefault(net, []).extend([row_height(0.0, True, height), row_height(upper_y, False, height)])
    for k, nets in enumerate(ARRAY_CHANNEL):
        for net in nets:
            tracks.setdefault(net, []).append(array_channel_y + k * TRACK_PITCH)
    lines = Lines(top, tracks)

    # rows
    lower, lower_end = place_row(top, lines, cells, LOWER_ROW, 0.0, True)
    upper, upper_end = place_row(top, lines, cells, UPPER_ROW, upper_y, False)
    rect(top, "Metal1", 0.0, ROW_HEIGHT - 0.2, min(lower_end, upper_end), upper_y + 0.2)
    rect(top, "Metal2", 0.0, ROW_HEIGHT - 0.2, min(lower_end, upper_end), upper_y + 0.2)

    # arrays, their node lines jogging to free places in the upper row
    x = ARRAY_X
    for node_p, node_n, unit, fixed in ARRAYS:
        array, terminals = array_pair(unit, fixed)
        box = array.dbbox()
        ax = x - box.left
        place(top, array, ax, array_y)
        for name, tx, ty in terminals:
            net = {"p": node_p, "n": node_n}.get(name, name)
            if name in ("p", "n"):
                lines.jog_to_track(net, ax + tx, array_y + ty, array_y + box.bottom - 1.0)
            else:
                lines.to_track(net, ax + tx, array_y + ty)
        x = ax + box.right + ARRAY_SPACE

    # decoupling column at the right end
    decap, ties = decap_cell()
    decap_x = max(x, lower_end, upper_end) + DECAP_GAP + 2.0
    place(top, decap, decap_x, 0.0)
    for net, tx, ty in ties:
        if net in tracks:
            lines.to_track(net, decap_x + tx, ty)
    right = decap_x + max(s for _, s in DECAPS) + PLATE
    row_vss = [y for y in tracks["vss"] if y < array_channel_y]
    for y in row_vss:
        for k in range(1, 12):
            cut(top, "Via4", decap_x + k * 2.0, y, 0.095)

    # supplies: vss to each row's shields, vf rails out to the decoupling
    vss_drops(top, lines, lower, 0.0, True)
    vss_drops(top, lines, upper, upper_y, False)
    for y in row_vss:
        lines.reach("vss", 0.0, y)
        lines.reach("vss", right, y)

    # the code channel's vss down to the upper row's, and the rows' vf rails
    # joined, both beyond the rows' right end
    code_vss = [y for y in tracks["vss"] if y > array_channel_y][0]
    upper_vss = max(row_vss)
    x = lines.free("vss", decap_x - 2.6, upper_vss, code_vss, -0.05)
    for y in (upper_vss, code_vss):
        via(top, x, y, "Metal3", "Metal4", pads=False)
        lines.reach("vss", x, y)
    rails_y = (row_height(0.0, True, sum(VF_RAIL) / 2), row_height(upper_y, False, sum(VF_RAIL) / 2))
    for y in rails_y:
        rect(top, "Metal2", min(lower_end, upper_end) - 1.0, y - 0.5, right, y + 0.5)
    x = lines.free("vf", decap_x - 2.6, rails_y[0], rails_y[1], -0.05)
    for y in rails_y:
        via(top, x, y, "Metal2", "Metal3", pads=False)
    for net, tx, ty in ties:
        if net == "vf":
            rail = min(rails_y, key=lambda r: abs(r - ty))
            lines.add("vf", decap_x + tx, ty, rail)
            via(top, decap_x + tx, rail, "Metal2", "Metal3", pads=False)

    # nets on the tracks of both rows joined across the rows
    for height, *nets in ROW_TRACKS:
        low, high = row_height(0.0, True, height), row_height(upper_y, False, height)
        for net in nets:
            if net != "vss" and (net, snap(low)) in lines.spans and (net, snap(high)) in lines.spans:
                lines.link(net, low, high)

    # tracks, each net as long as it needs, with the ports labelled
    labelled = set()
    rows = {}
    for (net, y), xs in lines.spans.items():
        rows.setdefault(y, []).append((min(xs) - 0.3, max(xs) + 0.3, net))
        rect(top, "Metal4", min(xs) - 0.3, y - BUS_W / 2, max(xs) + 0.3, y + BUS_W / 2)
        if net in PORTS and net not in labelled:
            label(top, "Metal4", net, min(xs), y)
            labelled.add(net)
    for y, ends in rows.items():
        ends.sort()
        assert all(a[1] + 0.3 < b[0] for a, b in zip(ends, ends[1:])), f"nets overlap on the track at {y:.2f}"

    label(top, "Metal2", "vss", PAIR_PITCH / 2, ROW_HEIGHT - sum(VSS_RAIL) / 2)
    label(top, "Metal2", "vf", PAIR_PITCH / 2, ROW_HEIGHT - sum(VF_RAIL) / 2)
    return top


if __name__ == "__main__":
    # A failed run must leave no stale layout behind for the checks.
    if os.path.exists(OUTPUT):
        os.remove(OUTPUT)
    assemble()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
