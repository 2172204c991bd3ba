# HD3 of the closed-loop biquad

## 1 Failure

With the level plan in place and the first cut's plain BQ2, the hd3 bench gave -43.7 dBc at typ and -41.9 dBc at fast_cold, each at a code given by hand (design note on the level plan). With the closed-loop BQ2 of the architecture's section 4.1 it fell to -39.8 dBc at typ (code 7) and -38.0 dBc at fast_cold (code 8), on the drawn block's extracted netlist, against the specification's -40 dBc. The review run of HD3 by section at typ, code 7, gave -82.4 dBc at the TIA output, -42.0 at BQ2's output, -40.1 at BQ1's and -39.9 at the channel output.

## 2 Cause

Copies of BQ2 with one group of cells at a time replaced by a linear stand-in of the same gm, output conductance and capacitance (measurement copies only) showed that the cells' own cubic terms largely cancel: g0 against g4 and g7 comes to -56 dBc. What remains is the rail. The class-AB cells draw a supply current at twice the signal frequency, which ripples VF at 100 MHz, above the regulator's crossover, and the ripple moves every cell's gm. X is loaded by rppd resistors (GX), whose conductance does not follow the rail, so BQ2's DC gain, which goes as g0 g2/(GX g4 (1 + kb)), moves with the ripple. A copy with 10 nF on VF (not buildable, a test of the cause) gave -57.4 dBc at BQ2's output and -49.6 dBc at the channel output.

## 3 Attempts

The table below lists what was tried, with the runs that gave the figures. Codes were given by hand.

| Attempt | typ | fast_cold | Noise at slow_hot |
|---|---|---|---|
| closed-loop BQ2 as designed (drawn block) | -39.8 dBc | -38.0 dBc | 0.63 mV |
| GX 25 % higher in resistance, so BQ2 carries a gain of 1.16 and its input less swing | -40.5 dBc at 150 mV | not run | not run |
| 10 more 26 um cap_cmim on VF | -41.2 dBc | not run | not run |
| GX made of 25 self-connected units instead of the rppd pair (schematic copy) | -44.1 dBc | -42.2 dBc | 0.68 mV |
| gain moved from the TIA to the real pole (8 input units) | -44.4 dBc | -42.4 dBc | 0.83 mV, over |

GX made of units tracks the rail and gives 4 dB, but it adds 25 units and about 270 fF of gates a side on X, so X's pole falls well below 8 f0.

## 4 Fix

Two further runs at fast_cold (code 10, hd3 bench on a copy of the extracted block) located the ripple. BQ2 on a ripple-free copy of VF's DC level (a test of the cause, not buildable) gave -43.2 dBc. BQ2 on a rail of its own, fed through a high impedance as a pass device would feed it, gave -34.5 dBc, so the ripple comes mostly from BQ2's own cells, and the other sections' decoupling on the shared rail already helps. The 10.5 pF of MIM on VF is 150 ohm at 100 MHz, and a MIM capacitor large enough to matter would take several times the block's area.

A thin-oxide NMOS capacitor holds about 12.5 fF/um2 against 1.5 fF/um2 for cap_cmim. The rail now carries 50 pF of it (dg_replica_rail, 200 fingers of 10 um by 2 um, so that the channel's own resistance leaves its corner far above 100 MHz). The table below gives the hd3 bench at the codes that the sign-off run had picked, on the committed circuits with the extracted BQ2 and the capacitor added.

| Corner | Code | Before (dBc) | With 50 pF of MOS capacitance (dBc) |
|---|---|---|---|
| typ | 6 | -39.8 | -44.9 |
| slow_cold | 3 | -40.0 | -44.3 |
| slow_hot | 3 | -41.9 | -46.4 |
| fast_cold | 10 | -38.1 | -43.3 |

With the capacitor the stab deck gave a rail margin of 63.4 degrees at typ and 54.8 at fast_cold (64.6 and more before), the psr deck -10.4 dB of VF ripple against VDD at typ, and the startup deck 1.48 us at slow_cold, so the regulator's rows still hold. The capacitor's gate leakage is 0.11 uA at ss, -20 C.
