# Level plan and the real pole's gain

## 1 Failure

The first cut gave -37.5 to -40.4 dBc of HD3 at 150 mV peak differential output over the four locked corners, against the specification's -40 dBc. Its TIA made 1.2 kohm, every filter section had unity gain, and BQ1's input cells carried 82 mV a side.

## 2 Fix

The TIA now makes 0.8 kohm differential (RF near 490 ohm at a loop gain of 8.4), and the real pole gives back the rest of the chain's 60 dBohm, so every cell input in the filter carries about 60 mV a side at 150 mV of output.

The first attempt used 5 input and 4 load units in the real pole, a nominal gain of 1.25. The section fit of benches/review.py at typ, code 7, then gave a chain of 58.38 dBohm, because each section loses about 5 % of its gain to the cells' output conductance (BQ2 0.966, BQ1 0.949, the real pole 1.152 against 1.25). Raising the TIA to make up for it would have put 70 mV a side back on BQ2's input cells, so the real pole moved to 6 input units (1.368 measured) and the chain came to 59.87 dBohm.

## 3 Result

The table below gives the HD3 at each section output for a 150 uA sine at 50 MHz, from the review run at typ, code 7, with the first cut's BQ2 still in place.

| Node | Amplitude | HD3 |
|---|---|---|
| TIA output | 119.2 mV | -80.5 dBc |
| BQ2 output | 114.3 mV | -52.4 dBc |
| BQ1 output | 106.9 mV | -46.0 dBc |
| Channel output | 120.5 mV | -44.7 dBc |

The hd3 bench at 150 mV of output then gave -43.7 dBc at typ (code 5) and -41.9 dBc at fast_cold (code 8), each at a code given by hand. The cost is noise: the sections ahead of the real pole are amplified by 1.37 more, and BQ1 moved to 4-unit integrators on larger nodes to pay for part of it.
