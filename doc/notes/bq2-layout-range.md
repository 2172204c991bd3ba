# BQ2's trim range on the extracted layout

## 1 Failure

With the schematic's array sizes, the extracted layout of the rebuilt biquad fitted to 548, 431 and 342 MHz at codes 0, 7 and 15 at typ (benches/bq2.py, targets 778, 542 and 403 MHz), with Q from 0.97 to 1.01. The floor plan drawn next fitted to 594, 456 and 360 MHz.

## 2 Cause

The cells fill most of v1 and v2 below the array (about 154 and 252 fF a side), so the arrays' fixed parts (6 and 21 fF) were the only room for anything that the schematic did not hold. Two parts of the layout take more than that room.

The first is the wiring of each node, which stays at every code. The second is the bottom plates of the bits that are switched off. Each bit's bottom plate carries 6 to 27 fF to vss and the other nets, so its units still reach the node in series with it. Estimated from the extracted couplings, this adds about 55 fF a side at code 0, 27 fF at code 7 and 11 fF at code 15. Both raise code 0 the most against the lsb, so the range closes from the top.

Runs at typ give the size of each part. A copy of the first extraction was taken with the wiring of x, v1 and v2 scaled to 25, 40 and 40 fF a side (5 fF between the sides). With units of 3.12 um on v1 and 3.06 um on v2 and the fixed parts at the minimum, it fitted to 707, 538 and 422 MHz, and without the bottom plates' couplings to 812, 575 and 428 MHz. The schematic with the fixed parts at the minimum, 30 fF a side added on x and a fixed load added on v1 and v2 fitted within 2.2 % of every target for 10 and 20 fF a side. Code 0 falls by about 4 % for each further 10 fF, so v1 and v2 can take about 25 fF a side in all, wiring and off bits together, before code 0 leaves its 5 % window.

## 3 Fix

The fixed parts are the minimum MIM width (1.14 um), and the units are 3.00 um on v1 and 3.18 um on v2, which puts code 7 on target with the wiring scaled as above. The table below gives that copy's fit with GX and G1 unchanged.

| Corner | f0 code 0 (MHz) | f0 code 7 (MHz) | f0 code 15 (MHz) | Q codes 0, 7, 15 |
|---|---|---|---|---|
| typ | 707 (-8.6 %) | 540 (+0.1 %) | 423 (+5.7 %) | 0.919, 0.923, 0.943 |
| slow_cold | 650 (-3.1 %) | 481 (+2.9 %) | 370 (+6.5 %) | 0.953, 0.960, 0.979 |
| slow_hot | 640 (-4.4 %) | 472 (+1.3 %) | 363 (+4.9 %) | 0.905, 0.923, 0.927 |
| fast_cold | 784 (-12.9 %) | 620 (-1.1 %) | 493 (+5.8 %) | 0.938, 0.929, 0.956 |

The margin through all feedback of the same copy is 51.1 degrees at slow_cold. With units of 3.06 and 3.12 um, whose Q was 0.920 to 0.961 at typ, it was 53.5 degrees at typ and 52.8 at fast_cold.

The sizes cannot restore codes 0 and 15. That needs the layout's added capacitance on v1 and v2, including the off bits' bottom plates, brought to about 25 fF a side. The floor plan as now drawn carries about 58 fF a side on x, which lifts Q to 0.98 at typ and leaves 49.3 degrees at slow_cold. G1 of 7.47 um length brings Q to 0.93 to 0.94 and the margin to 50.9 degrees there, so G1 follows x's final wiring.
