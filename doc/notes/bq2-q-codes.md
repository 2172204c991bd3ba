# BQ2's Q over the trim codes

## 1 Failure

A model of the closed loop with one pole per cell at 7.2 GHz and X's pole at 4.3 GHz, with G1 chosen for Q 0.94 at code 7, gave Q 1.04 at code 0 and 0.89 at code 15. The cells' poles stay where they are while the code moves f0 by 0.70 to 1.35, so the Q that their excess phase adds falls with the code.

## 2 Fix

A binary part of G1 switched with CODE would need less conductance at higher codes, but NMOS switches on the code bits only add conductance as the code rises, and BQ2 has no supply for the bits' complement. The arrays are tilted instead. V1's lsb is 5.25 % of its code-7 capacitance and V2's 4.26 %, so C1/C2, and with it the ideal Q, falls toward code 0. The geometric mean of the two nodes keeps the common code scaling, and no device is added.

## 3 Result

The table below gives the pair fitted by benches/bq2.py (Q at codes 0, 7 and 15), on the schematic with no trim.

| Corner | Q code 0 | Q code 7 | Q code 15 | q_err_pct |
|---|---|---|---|---|
| typ | 0.936 | 0.918 | 0.940 | 2.39 |
| slow_cold | 0.965 | 0.953 | 0.973 | 3.48 |
| slow_hot | 0.916 | 0.905 | 0.920 | 3.72 |
| fast_cold | 0.959 | 0.936 | 0.955 | 2.00 |

Q is lowest at code 7 at every corner, which a tilt cannot correct. It is 3 % higher at slow_cold than at typ, mostly because the cells' output conductance, 15 % of V1's damping at typ, falls by a quarter there against gm.
