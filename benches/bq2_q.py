#!/usr/bin/env python3
# ============================================================================
# bq2_q.py           Q of the pole pair against the cells' excess phase
# ============================================================================
import math

import numpy as np

P = np.polynomial.polynomial

F0         = 538.2e6
Q          = 0.94
UNIT_GM    = 0.25e-3
CELL_POLE  = 7.2e9      # the unit at typ: 4.3 degrees of excess phase at f0
GX         = 6.7e-3
X_POLE     = 4.5e9      # GX on CX 238 fF
KB         = 0.37
G2_UNITS   = 10
G34_UNITS  = 4
C1_OVER_C2 = 0.673
CODE_SCALE = {0: 0.697, 7: 1.0, 15: 1.346}

STRUCTURES = (
    ("closed loop, outer gain 0.37", dict(kb=KB, x_pole=X_POLE)),
    ("closed loop, x without a pole", dict(kb=KB, x_pole=None)),
    ("two integrators, rppd damping", dict(kb=0.0, x_pole=None)),
    ("two integrators, cell damping", dict(kb=0.0, x_pole=None, cell_damping=True)),
)


def pair(roots, w_expected):
    """f0 and Q of the complex root nearest the expected pole frequency."""
    pairs = roots[np.abs(roots.imag) > 1e-9 * np.abs(roots)]
    if len(pairs) == 0:
        raise ValueError("no complex pole pair")
    root = pairs[np.argmin(np.abs(np.abs(pairs) - w_expected))]
    return abs(root) / (2 * math.pi), abs(root) / (-2 * root.real)


def pole_pair(scale, cell_pole, kb, x_pole=None, cell_damping=False):
    """Pole pair of the section at a code's capacitance scale. Every
    transconductor is gm/(1 + s/wp); G1 holds the nominal Q with ideal cells."""
    g = G34_UNITS * UNIT_GM
    w_inner = 2 * math.pi * F0 / math.sqrt(1 + kb)
    c = g / w_inner
    c1, c2 = c * math.sqrt(C1_OVER_C2) * scale, c / math.sqrt(C1_OVER_C2) * scale
    g1 = g * math.sqrt(C1_OVER_C2) / (Q / math.sqrt(1 + kb))
    d = np.array([1.0, 1 / (2 * math.pi * cell_pole)])

    # inner loop: s C2 D^2 (s C1 + G1) with an rppd, s C2 D (s C1 D + G1)
    # with a damping cell
    if cell_damping:
        inner = P.polymul(P.polymul([0, c2], d), P.polyadd(P.polymul([0, c1], d), [g1]))
    else:
        inner = P.polymul(P.polymul([0, c2], P.polypow(d, 2)), [g1, c1])
    if kb == 0:
        poly = P.polyadd(inner, [g * g])
    else:
        g2 = G2_UNITS * UNIT_GM
        g7 = kb * GX * g / g2
        node_x = [GX, GX / (2 * math.pi * x_pole)] if x_pole else [GX]
        # (inner + g3 g4) D (s CX + GX) + g2 g3 g7
        poly = P.polyadd(P.polymul(P.polyadd(inner, [g * g]), P.polymul(d, node_x)), [g2 * g * g7])
    return pair(P.polyroots(poly), 2 * math.pi * F0 / scale)


def main():
    print(f"nominal Q {Q} and f0 {F0 / 1e6:.1f} MHz at code 7; damping not pre-distorted")
    for cell_pole in (CELL_POLE, 4.3e9):
        print(f"\ncell pole {cell_pole / 1e9:.1f} GHz ({cell_pole / F0:.1f} f0), "
              f"x pole {X_POLE / 1e9:.1f} GHz ({X_POLE / F0:.1f} f0)")
        print(f"{'structure':34} " + " ".join(f"{'Q code ' + str(k):>10}" for k in CODE_SCALE))
        for name, kwargs in STRUCTURES:
            qs = [pole_pair(scale, cell_pole, **kwargs)[1] for scale in CODE_SCALE.values()]
            print(f"{name:34} " + " ".join(f"{q:10.3f}" for q in qs))


if __name__ == "__main__":
    main()
