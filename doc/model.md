# Model records

Written by `make model-records` (benches/model_records.py) on commit ce21dea, 2026-12-21 08:54 UTC. Every figure comes from the model, with its block parameters taken by the model bench's fixtures at typ (tt, 27 C, 1.20 V) and code 7, and the arrays measured alone at each code. None of it is a transistor figure of the channel.

## 1 Trim codes

The table gives the model's bandwidth, its pole pairs (fitted by magnitude as the channel benches fit them) and the test pulse as the tester reads it, at every code. The injector sits at the same code, as it does once the trim agrees, and its plates step by VINJ (0.30 V) at once, so the pulse leaves out the plate drivers and switches. The nominal peak time is 799.7 ps.

| Code | f3 (MHz) | BQ2 f0 (MHz) | BQ2 Q | BQ1 f0 (MHz) | BQ1 Q | Peak time (ps) | Peak (mV) |
|---|---|---|---|---|---|---|---|
| 0 | 359.3 | 746.1 | 0.976 | 586.4 | 0.586 | 551.4 | 112.3 |
| 1 | 339.5 | 706.2 | 0.975 | 547.9 | 0.590 | 583.9 | 112.2 |
| 2 | 321.5 | 670.0 | 0.974 | 513.9 | 0.593 | 617.0 | 112.2 |
| 3 | 305.4 | 637.9 | 0.973 | 484.2 | 0.595 | 649.9 | 112.1 |
| 4 | 290.6 | 608.1 | 0.972 | 457.4 | 0.597 | 683.7 | 112.0 |
| 5 | 277.4 | 581.7 | 0.971 | 433.4 | 0.600 | 716.8 | 111.9 |
| 6 | 265.3 | 557.2 | 0.969 | 411.9 | 0.602 | 750.4 | 111.8 |
| 7 | 254.0 | 533.2 | 0.972 | 392.7 | 0.603 | 783.7 | 111.7 |
| 8 | 243.4 | 512.1 | 0.970 | 374.8 | 0.605 | 818.1 | 111.6 |
| 9 | 234.0 | 493.4 | 0.968 | 358.6 | 0.606 | 851.5 | 111.5 |
| 10 | 225.3 | 474.3 | 0.970 | 343.9 | 0.607 | 885.3 | 111.4 |
| 11 | 217.0 | 458.3 | 0.968 | 330.5 | 0.609 | 918.8 | 111.4 |
| 12 | 209.4 | 442.9 | 0.967 | 317.6 | 0.610 | 953.0 | 111.3 |
| 13 | 202.3 | 427.7 | 0.968 | 306.2 | 0.611 | 986.6 | 111.2 |
| 14 | 195.6 | 414.2 | 0.969 | 295.4 | 0.612 | 1020.5 | 111.2 |
| 15 | 189.5 | 402.3 | 0.965 | 285.4 | 0.612 | 1054.1 | 111.1 |

## 2 Linearity against level

The table gives HD3 at 50 MHz against the differential output level, in total and by section. The cells' cubic terms are static, so the gain that rail ripple at 100 MHz modulates is not in these figures.

| Output (mV peak) | HD3 (dBc) | tia | bq2 | bq1 | rpole |
|---|---|---|---|---|---|
| 50 | -80.5 | -103.0 | -81.8 | -96.1 | -75.4 |
| 100 | -68.4 | -91.0 | -69.7 | -84.0 | -63.4 |
| 150 | -61.4 | -83.9 | -62.7 | -77.0 | -56.3 |
| 200 | -56.4 | -79.0 | -57.7 | -72.0 | -51.3 |
| 250 | -52.5 | -75.1 | -53.8 | -68.1 | -47.4 |
| 300 | -49.4 | -71.9 | -50.6 | -64.9 | -44.3 |

## 3 Output noise

The integrated output noise is 0.580 mV rms from 1 MHz to 10 GHz and 0.582 mV rms from 1 kHz to 100 GHz. The model has no flicker noise. The table gives the density and each section's share of it.

| Frequency (MHz) | Density (nV/rtHz) | mixer | tia | bq2 | bq1 | rpole |
|---|---|---|---|---|---|---|
| 1 | 32.54 | 1 % | 3 % | 25 % | 63 % | 8 % |
| 10 | 32.53 | 1 % | 3 % | 25 % | 63 % | 8 % |
| 100 | 31.07 | 1 % | 3 % | 25 % | 63 % | 8 % |
| 250 | 24.37 | 1 % | 3 % | 27 % | 60 % | 9 % |
| 500 | 11.52 | 0 % | 3 % | 21 % | 54 % | 22 % |
| 1000 | 3.95 | 0 % | 0 % | 1 % | 30 % | 68 % |
| 3000 | 1.19 | 0 % | 0 % | 0 % | 4 % | 96 % |
| 10000 | 0.35 | 0 % | 0 % | 0 % | 1 % | 99 % |

## 4 BQ2's Q against excess phase

BQ2 as built, with its X node and outer loop, is set against a plain two-integrator loop with the same f0 (566 MHz here, lag-free) and the same lag-free Q. Every cell lags by one pole at the ratio given.

| Cell pole over f0 | BQ2 closed loop, Q | Plain loop, Q |
|---|---|---|
| none | 0.918 | 0.918 |
| 40.0 | 0.970 | 0.956 |
| 20.0 | 1.031 | 0.999 |
| 13.6 | 1.096 | 1.043 |
| 10.0 | 1.178 | 1.099 |
| 7.0 | 1.334 | 1.202 |
| 49.1 (the drawn unit) | 0.960 | 0.948 |
