# BQ2's trim range on the redrawn arrays

## 1 Failure

With its arrays drawn in blocks, the extracted biquad fitted to 711, 540 and 423 MHz at codes 0, 7 and 15 at typ (benches/bq2.py, targets 774, 540 and 401 MHz). Its range from code 0 to code 15 was 1.68 against 1.93, and code 0 was 8.2 % slow. At fast_cold code 0 was 12.7 % slow and at slow_cold code 15 was 6.9 % fast.

## 2 Cause

Most of what stays on v1 and v2 at code 0 is the cells, which no code moves. On v1 these are g2's ten drains, g4's drains and g3's gates, and on v2 g3's drains, the gates of g4, g7 and BQ1's input and the four common-mode cells. The rows' wiring and the off bits' bottom plates come next. Bit 3 kept about 7 fF of its bottom plate to vss and, in the device model, the drain of its 8 um switch, both in series with its units at every code below 8.

## 3 Fix

g2 has 8 units instead of 10, which takes two units' drains off v1 and their gates off x. GX is lowered to 0.8 of its value (rppd 4 um by 2.72 um), so kb and the DC gain stay as they were (design note on scaling GX with g2). X's pole falls by about 13 % (to near 5.8 f0 with the drawn wiring), and G1 is lengthened from 7.47 to 7.7 um to take back the Q at code 7. The units are 3.0 um on v1 and 3.3 um on v2, which puts code 7 on target. v2's units grow more than v1's, so C1/C2 falls less toward code 0 and the Q there stays within its window.

The array switches were also tried at half width (0.5 um a unit), which keeps half of an off bit's drain and widened the range to 1.88 at typ. With them, the bench's fit of code 15 at typ, slow_cold and slow_hot (four poles and one zero below twice the target) held a spare pole and zero in the right half plane near 1.3 GHz, 5.1 % apart at typ, just beyond the 5 % within which the fit treats them as cancelling, so the bench stopped there. A copy of the same extraction with the switches at 1 um fitted at every code, so the switches' on-resistance in series with the units, largest at code 15, is what the fit cannot follow. Fits with other orders moved Q by up to 3 %, so the fit was left as it is and the switches went back to 1 um a unit.

The table below lists the capacitance on each net as the sum of the capacitors on it in the lumped netlist that `make pex` writes, per side (p and n). A bottom plate is given as its total with its part to vss in parentheses. The switches' width changes none of these, because their drains are carried as device areas.

| Net | Before (fF) | After (fF) |
|---|---|---|
| x | 58.2, 56.9 | 54.6, 54.4 |
| v1 | 66.0, 61.9 | 61.4, 57.5 |
| v2 | 47.4, 48.6 | 48.2, 49.6 |
| v1's bits 0 to 3 | 3.5 (1.5), 7.6 (2.8), 10.5 (3.6), 14.6 (6.9) | 3.5 (1.4), 7.6 (2.8), 10.4 (3.4), 14.3 (6.6) |
| v2's bits 0 to 3 | 3.6 (1.5), 7.7 (2.9), 10.7 (3.6), 14.8 (7.0) | 3.6 (1.5), 7.9 (2.9), 10.8 (3.6), 14.8 (7.0) |

The results of `benches/bq2.py` on the extracted block are given below, before (arrays in blocks, g2 of 10 units) and after (g2 of 8 units, switches of 1 um, G1 7.7 um), as f0 in MHz with its error against the target and Q.

| Corner | Code 0 | Code 7 | Code 15 |
|---|---|---|---|
| typ, before | 710.6 (-8.2 %), 0.915 | 540.0 (+0.1 %), 0.919 | 423.4 (+5.7 %), 0.943 |
| typ, after | 739.9 (-4.4 %), 0.916 | 537.8 (-0.3 %), 0.946 | 406.7 (+1.5 %), 0.940 |
| slow_cold, before | 654.2 (-2.4 %), 0.947 | 482.6 (+3.3 %), 0.955 | 371.1 (+6.9 %), 0.977 |
| slow_cold, after | 682.2, 0.948 | 478.1, 0.978 | 355.2, 0.971 |
| slow_hot, after | 672.1, 0.905 | 470.6, 0.930 | 348.9, 0.923 |
| fast_cold, before | 786.2 (-12.7 %), 0.935 | 616.7 (-1.7 %), 0.925 | 489.2 (+5.0 %), 0.951 |
| fast_cold, after | 816.1, 0.933 | 609.7, 0.949 | 475.3, 0.956 |

The worst f0 errors after the change are 4.4 % at typ, 2.3 % at slow_cold, 0.9 % at slow_hot and 9.4 % at fast_cold, each at code 0, and Q stays within 4.1 % of 0.94. The range is 1.82 at typ and 1.72 at fast_cold, so code 0 at fast_cold is still outside its 5 %. `signoff run signoff/bq2.toml -j 4` passes with margins of 52.6, 50.9, 53.9 and 53.3 degrees at typ, slow_cold, slow_hot and fast_cold. The block is 18,185 um2, against 17,817 um2 before, because v2's array is wider.

## 4 Attempts

The table below lists the attempts at typ in the order in which they were made, each on its own extraction.

| Attempt | f0 at codes 0, 7, 15 (MHz) | Q at codes 0, 7, 15 |
|---|---|---|
| switches at half width, units 2.9 and 3.0 um | 724.3, 539.1, 420.0 | 0.911, 0.913, 0.924 |
| and g2 of 8 units, GX 2.625 um | 754.2, 557.7, 426.8 | 0.877, 0.918, 0.920 |
| and GX 2.72 um, units 3.0 and 3.3 um, G1 7.74 um | 755.8, 538.5, 402.7 | 0.914, 0.929, 0.922 |
| and G1 7.83 um | 756.4, 538.5, 402.8 | 0.924, 0.938, 0.931 |
| switches back at 1 um, G1 7.6 um | 739.2, 537.9, 406.7 | 0.905, 0.936, 0.930 |
| and G1 7.7 um (kept) | 739.9, 537.8, 406.7 | 0.916, 0.946, 0.940 |

With units of 2.9 and 3.0 um, g2 of 8 units left code 7 3.4 % fast and dropped Q at code 0 to 0.877, because v1's array became a larger share of its node and C1/C2 fell further toward code 0. Taking the units up more on v2 than on v1 brought code 0 back to 0.914.

The arrays were also moved 9 um to the left with each node leaving one unit column further in, which shortens the tracks of v2 and lengthens v1's. v1 gained 0.8 and 1.3 fF a side and v2 lost 0.5 and 1.3 fF, so it was not kept. The rows' wiring that remains on v1 and v2 is mostly the Metal3 lines from each array down through the upper row to its tracks and the lines from every pin to its track, which this floor plan does not shorten.
