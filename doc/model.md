# Model records

Written by `make model-records` (benches/model_records.py) on commit 648c936, 2026-12-21 06:43 UTC. Every figure comes from the model, with its block parameters taken by the model bench's fixtures at typ (tt, 27 C, 1.20 V) and code 7, and the arrays measured alone at each code. None of it is a transistor figure of the channel.

## 1 Trim codes

The table gives the model's bandwidth and its pole pairs, fitted by magnitude as the channel benches fit them, at every code.

| Code | f3 (MHz) | BQ2 f0 (MHz) | BQ2 Q | BQ1 f0 (MHz) | BQ1 Q |
|---|---|---|---|---|---|
| 0 | 360.0 | 746.8 | 0.972 | 587.5 | 0.586 |
| 1 | 340.1 | 706.8 | 0.972 | 548.8 | 0.589 |
| 2 | 322.0 | 670.6 | 0.971 | 514.7 | 0.592 |
| 3 | 305.9 | 638.7 | 0.969 | 484.9 | 0.595 |
| 4 | 291.0 | 608.6 | 0.969 | 457.9 | 0.597 |
| 5 | 277.7 | 582.0 | 0.968 | 433.9 | 0.600 |
| 6 | 265.6 | 557.5 | 0.967 | 412.5 | 0.601 |
| 7 | 254.3 | 533.6 | 0.969 | 393.2 | 0.603 |
| 8 | 243.7 | 512.4 | 0.968 | 375.2 | 0.604 |
| 9 | 234.3 | 493.6 | 0.966 | 359.0 | 0.606 |
| 10 | 225.4 | 474.5 | 0.968 | 344.3 | 0.607 |
| 11 | 217.2 | 458.5 | 0.966 | 330.4 | 0.610 |
| 12 | 209.6 | 443.4 | 0.963 | 318.0 | 0.610 |
| 13 | 202.5 | 427.9 | 0.966 | 306.4 | 0.611 |
| 14 | 195.8 | 414.7 | 0.965 | 295.6 | 0.611 |
| 15 | 189.6 | 402.4 | 0.963 | 285.5 | 0.612 |

## 2 Linearity against level

The table gives HD3 at 50 MHz against the differential output level, in total and by section. The cells' cubic terms are static, so the gain that rail ripple at 100 MHz modulates is not in these figures.

| Output (mV peak) | HD3 (dBc) | tia | bq2 | bq1 | rpole |
|---|---|---|---|---|---|
| 50 | -80.5 | -103.0 | -81.8 | -96.1 | -75.4 |
| 100 | -68.4 | -91.0 | -69.7 | -84.0 | -63.4 |
| 150 | -61.4 | -83.9 | -62.7 | -77.0 | -56.3 |
| 200 | -56.4 | -79.0 | -57.7 | -72.0 | -51.3 |
| 250 | -52.5 | -75.1 | -53.8 | -68.1 | -47.4 |
| 300 | -49.3 | -71.9 | -50.7 | -64.9 | -44.3 |

## 3 Output noise

The integrated output noise is 0.580 mV rms from 1 MHz to 10 GHz and 0.582 mV rms from 1 kHz to 100 GHz. The model has no flicker noise. The table gives the density and each section's share of it.

| Frequency (MHz) | Density (nV/rtHz) | mixer | tia | bq2 | bq1 | rpole |
|---|---|---|---|---|---|---|
| 1 | 32.54 | 1 % | 3 % | 25 % | 63 % | 8 % |
| 10 | 32.53 | 1 % | 3 % | 25 % | 63 % | 8 % |
| 100 | 31.08 | 1 % | 3 % | 25 % | 63 % | 8 % |
| 250 | 24.38 | 1 % | 3 % | 27 % | 60 % | 9 % |
| 500 | 11.53 | 0 % | 3 % | 21 % | 55 % | 22 % |
| 1000 | 3.96 | 0 % | 0 % | 1 % | 30 % | 68 % |
| 3000 | 1.19 | 0 % | 0 % | 0 % | 4 % | 96 % |
| 10000 | 0.35 | 0 % | 0 % | 0 % | 1 % | 99 % |

## 4 BQ2's Q against excess phase

BQ2 as built, with its X node and outer loop, is set against a plain two-integrator loop with the same f0 (566 MHz here, lag-free) and the same lag-free Q. Every cell lags by one pole at the ratio given.

| Cell pole over f0 | BQ2 closed loop, Q | Plain loop, Q |
|---|---|---|
| none | 0.915 | 0.915 |
| 40.0 | 0.968 | 0.953 |
| 20.0 | 1.028 | 0.996 |
| 13.6 | 1.092 | 1.040 |
| 10.0 | 1.174 | 1.095 |
| 7.0 | 1.329 | 1.198 |
| 49.1 (the drawn unit) | 0.957 | 0.946 |
