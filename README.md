# dolmen-gauss

dolmen-gauss is the pulse-shaping receive channel of an IR-UWB radar chip on IHP SG13G2. A resistive-feedback inverter TIA takes the differential current of a passive mixer, and a fifth-order gm-C filter of source-degenerated inverter transconductors turns it into a Gaussian-shaped differential pulse of 250 MHz bandwidth at 1.2 V. The pole pair of Q 0.94 is a closed-loop biquad, the pair of Q 0.60 a conventional biquad, and a real-pole section drives the output. A replica bias regulates the rail of every transconductor so that one unit has the conductance of an rppd resistor, and a 4-bit trim of cap_cmim arrays scales the filter in frequency. The trim code is chosen by a test mode, in which a sequencer fires a fixed charge into the TIA input at each of the 16 codes and the tester procedure reads the peak time of each pulse.

## 1 Block diagram

The signal path and the test mode are shown below.

```
              VINJ   FIRE    ICODE[3:0]       CODE[3:0] (to every filter array)
                |      |        |                 |
            +---v------v--------v-+               |
            |      injector       |               |
            +----------+----------+               |
                       |                          v
 INP/INN --+------> [ TIA ] --x--> [ BQ2 closed-loop ] --> [ BQ1 ] --> [ RPOLE ] --> OUTP/OUTN
 mixer     |            ^ VT         ^ VF                   ^ VF        ^ VF        150 fF a side
           |            +------------+----------------------+-----------+
           |                       [ replica bias ] <-- EN
 dg_seq (SystemVerilog): CODE, ICODE, FIRE, STROBE, DONE <-- CLK RST_N TEST START CODE_IN
```

The cross (x) marks crossed differential wires, which make the channel non-inverting. BQ2 sums its input (g0) and its output (g7) into its own node X, loaded by rppd resistors to a trip-point reference, and its first integrator V1 takes X through g2 and the output through g4, so the outer loop wraps the inner one. The gain is split by the level plan: the TIA makes 0.8 kohm, BQ2 and BQ1 have unity gain and the real pole gives back 1.37, so every cell input in the filter carries about 60 mV a side at 150 mV of output. VT is regulated on its own loop at the TIA's operating point, and both rail regulators are compensated toward VDD, so VF and VT carry less ripple than the supply.

The block sizes are listed below.

| Block | Transconductors | Node capacitance at code 7 | Target at code 7 |
|---|---|---|---|
| TIA | 115 um NMOS and 285 um PMOS a side, RF near 490 ohm | | 0.8 kohm, loop gain near 8.8 |
| BQ2 | g0 15, g7 4, g2 10, g4 4, g3 4 units; GX and G1 rppd | drawn, see below | 538.2 MHz, Q 0.94 |
| BQ1 | gin 4, g21 4, gfb 4, gd 6 units | about 430 fF a side | 389.2 MHz, Q 0.60 |
| RPOLE | gin 6, gl 4 units | about 445 fF a side, 150 fF of it the load | 356 MHz, refitted against the TIA's roll-off |

BQ2 is drawn by one klayout.db script (layout/dg_bq2.py, `make layout`), with common-centroid unit capacitors and dummy rings in its arrays and mirrored differential halves. Its area is 16,889 um2 (signoff's dg_bq2.area_um2 in the run of section 2.2).

![BQ2 layout](doc/plots/bq2_layout.png)

## 2 Results

Every figure below comes from the transistors, with BQ2 from its extracted layout and the other blocks from their schematics with junction areas and estimated wire loads, not from the model (which is not built yet). Each row was taken after the trim that the tester procedure chose at 27 C and 1.20 V. The run that made the figures is named in section 2.2.

### 2.1 Specification rows

The table lists every row of the specification's limits with its figure at each corner.

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | State |
|---|---|---|---|---|---|---|
| transimpedance at 10 MHz (dBohm) | 58.5 to 61.5 | 59.81 | 61.31 | 60.37 | 59.21 | met |
| -3 dB bandwidth (MHz) | 230 to 270 | 267.1 | 290.7 | 274.8 | 262.0 | missed at the slow corners, pending |
| HD3 at 50 MHz, 150 mV peak (dBc) | at most -40 | -39.83 | -39.98 | -41.90 | -38.13 | missed, pending |
| integrated output noise, .noise estimate (mV rms) | at most 0.8 | 0.607 | 0.615 | 0.703 | 0.527 | met |
| closed-loop biquad phase margin in the channel (deg) | at least 50 | 54.4 | 51.7 | 54.9 | 53.8 | met |
| closed-loop biquad alone, extracted layout, codes 0 and 15 (deg) | at least 50 | 53.3 | 50.8 | 54.0 | 52.6 | met (signoff/bq2.toml) |
| supply power (mW) | at most 12 | 4.53 | | | | met (typ only) |
| test-mode amplitude, 8 mismatch samples at typ (mV) | 90 to 110 | 95.4 to 116.6 | | | | missed, pending |
| test-mode peak time, smallest step (ps) | at least 1 | 22.4 | 28.3 | 28.3 | 18.0 | met |
| pulse shape error, typ row (%) | at most 3 | 2.31 | | | | met |
| pulse shape error, every corner (%) | at most 3 | 2.31 | 4.36 | 2.78 | 1.99 | missed at slow_cold, pending |
| TIA loop phase margin (deg) | at least 45 | 79.6 | 77.9 | 79.8 | 79.4 | met |
| BQ1 loop phase margin (deg) | at least 45 | 72.1 | 68.9 | 72.0 | 72.2 | met |
| common-mode loop phase margin (deg) | at least 45 | 80.3 | 77.9 | 80.7 | 79.6 | met |
| rail regulator loop phase margin (deg) | at least 45 | 69.6 | 78.8 | 75.4 | 64.6 | met |
| start-up (us) | at most 2 | 1.05 | 1.48 | 1.23 | 0.94 | met |
| dynamic range, model (dB, stretch) | at least 46 | | | | | model not built |
| model against transistors, bandwidth (%) | at most 5 | | | | | model not built, pending |
| logic bench, route, setup and hold | | | | | | logic bench and flow not built, pending |

The project's own rows are listed below.

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | State |
|---|---|---|---|---|---|---|
| f-6/f3 | 1.369 to 1.453 | 1.405 | 1.373 | 1.387 | 1.415 | met |
| f-12/f3 | 1.931 to 2.051 | 1.953 | 1.853 | 1.895 | 1.991 | missed at the slow corners, pending |
| f-20/f3 | 2.528 to 2.684 | 2.529 | 2.361 | 2.434 | 2.592 | missed at the slow corners, pending |
| trim code picked | 2 to 13 (6 to 9 at typ) | 6 | 3 | 3 | 10 | met |
| bandwidth at 27 C and 1.20 V after the trim (MHz) | 242.5 to 257.5 | 267.1 | 284.6 | 284.6 | 256.8 | missed, pending |
| VF ripple over VDD, 1 kHz to 1 GHz (dB) | at most 0 | -8.95 | -5.80 | -8.50 | -8.80 | met |
| VT ripple over VDD, 1 kHz to 1 GHz (dB) | at most 0 | -6.58 | -3.23 | -6.18 | -6.51 | met |
| BQ2 alone, Q error at codes 0, 7, 15 (%) | at most 5 | 2.05 | 3.89 | 2.89 | 1.86 | met |
| BQ2 alone, f0 error at codes 0, 7, 15 (%) | at most 5 | 17.8 | 16.0 | 14.8 | 21.5 | missed, pending |
| BQ2 outer loop, peak gain (dB) | at most -3 | -8.70 | -8.36 | -8.92 | -8.47 | met |

Power is taken from the supply current of the pulse transient at 1.20 V and excludes the sequencer's own supply. Noise is an estimate from .noise with the injector idle.

The misses have one cause. BQ2 was sized on its schematic, and its drawn layout adds wiring and, for every switched-off bit, the bottom plate's capacitance, which leaves room for only a small array. BQ2 then moves from 636 to 455 MHz over the codes at typ (benches/bq2.py in the run of section 2.2) against 774 to 401 MHz for the other sections, so the slow corners, which pick low codes, see BQ2 slow and the tester lands the filter too fast. The drawn BQ2 must be re-sized at a higher impedance level and redrawn. HD3 has a cause of its own, ripple on VF at twice the signal frequency through BQ2's rppd loads on X. Both are described, with the attempts made, in doc/notes (the drawn BQ2 inside the channel, BQ2's trim range on the layout, HD3 of the closed-loop biquad).

### 2.2 Runs

The figures of section 2.1 come from the sign-off in one run of `.ci/run` on a clean clone of commit 4bd3b66, with a copy of shared/ beside it, on 2026-12-20 from 23:56 to 2026-12-21 00:33 UTC: `signoff run signoff/bq2.toml` ended SIGNOFF PASS and `signoff run signoff/channel.toml` ended SIGNOFF OPEN, with every row that failed listed in signoff/pending. The same run made the pulse bench's table at typ and passed 235 tests. An earlier run of both configurations (2026-12-20 23:09 to 23:47 UTC, commit 194ab5d, before the TIA's feedback rppd was shortened by 4 % to centre the transimpedance) gave nearly the same figures; those that the change moved were the transimpedance (61.69 dBohm at slow_cold before it), the test-mode amplitude (99.6 to 121.6 mV) and the shape error (2.24 % at typ and 4.28 % at slow_cold).

`make mismatch` (doc/mismatch.md) and `make crossings` (doc/crossings.md) record the mismatch seeds and the crossed corners with the run that made them. At the eight crossed corners the picked codes stay within 3 to 10 and every loop margin and start-up time holds; the bandwidth, HD3 and test-mode amplitude miss at several of them for the two causes above, as signoff/pending lists. Over eight mismatch seeds at typ the output offset is -18.3 to +21.9 mV (15.8 mV sample sigma). The design-review runs and the figures in doc/design_review.rst come from the benches named there. The curves below come from `make plots` at 2026-12-21 00:10 UTC, which ran the pulse and ac benches at typ with the trim on the circuits of commit 4bd3b66 and BQ2's extracted layout.

![Pulse response at typ](doc/plots/pulse_typ.png)

![Transimpedance at typ](doc/plots/ac_typ.png)

## 3 Sign-off

The project's sign-off is the `signoff` command installed on the machine (`signoff help`), which the project needs and does not contain. `signoff run signoff/channel.toml` runs every bench at every corner on the transistors, with BQ2 from its extracted layout, and holds each figure to the specification's limits and to the project's own rows. `signoff run signoff/bq2.toml` checks the drawn BQ2 (DRC, LVS, extraction, its planted layout fault) and its closed-loop margin alone. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, which is the state of this design.

BQ2's extracted netlist is Magic's extraction through `signoff extract`, with its couplings under 1 fF that touch an internal net of a unit lumped to ground (layout/lump_pex.py). Each net keeps its whole capacitance, and every coupling between named nets stays. On an earlier drawing of the block, one ac run of the channel at typ with the lumped netlist moved BQ2's f0 by 0.4 % against Magic's netlist and ran 3.6 times faster, and one test-mode sweep took 12 minutes of CPU on Magic's netlist against two on the lumped one.

## 4 Use

Two commands do all the set-up on a fresh machine that has the tools of section 6.

| Command | What it does |
|---|---|
| `make` | builds the sequencer, runs the pulse bench at the typical corner (test-mode trim first), and prints its results table |
| `make check` | builds, runs the tests (`python3 -m pytest -q tests`) and then `signoff run` on each configuration in signoff/ |
| `make headroom` | the unit transconductor swept in L at the cold corners, the sizing run of the design review |
| `make review` | the design-review runs outside sign-off (charge linearity, firing delay, each section's fit inside the channel, HD3 by section, BQ2's Q under excess phase) |
| `make crossings` | the trim, the ac, pulse and hd3 benches and the stab and startup decks at the crossed corners, written to doc/crossings.md |
| `make mismatch` | eight mismatch seeds at typ, written to doc/mismatch.md |
| `make layout`, `make pex` | BQ2's layout into build/layout, its extraction into build/pex |
| `make CORNER=slow_cold pulse` | the main job at another corner |

Each bench can also be run alone, for example `DG_EXTRACTED=build/pex python3 benches/ac.py --corner fast_cold` after `make pex`. Without DG_EXTRACTED a bench outside sign-off takes BQ2's schematic, which holds no wiring, because the block is drawn.

## 5 Run times

The times below were measured on this machine (8 cores) on the present circuits, with BQ2's extracted layout. The sweep and the bench runs are over their budgets, which stand as open items in signoff/pending.

| Run | Measured | Budget |
|---|---|---|
| one test-mode sweep of 16 codes (280 ns transient) | 84 to 96 s of CPU at typ, in runs outside sign-off | 40 s |
| one bench run with its trim (one to five sweeps) and its measurement | about 2 to 8 minutes | 90 s |
| whole `signoff run signoff/channel.toml` in .ci/run, 8 cores, its first quarter beside two jobs of `make crossings` | 27.6 minutes | 30 minutes |
| whole `signoff run signoff/bq2.toml` in .ci/run | 1.6 minutes | |
| `.ci/run` on a clean clone (installs, the main job, tests and both sign-off runs) | 33.9 minutes | 30 minutes, and 120 minutes for CI |
| `python3 -m pytest -q tests`, 235 tests | about 25 s | |

## 6 Tools and packages

The benches need ngspice 45 with the OSDI models of the kit, Icarus Verilog for the sequencer in d_cosim, the IHP SG13G2 kit under $PDK_ROOT, and Python 3 with numpy. The layout needs KLayout with the kit's PCells, and its checks and extraction come from `signoff` (KLayout's DRC deck, Magic and Netgen). The tests use pytest. `make` installs the Python packages of requirements.txt.

## 7 Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| layout/ | the klayout.db script of BQ2 and the lumping of its extraction |
| rtl/ | the sequencer and code registers in SystemVerilog |
| benches/ | ngspice benches and the drivers that trim and measure |
| measure/ | figures from simulation output and the ideal fifth-order target |
| tester/ | the tester procedure, which ships with the channel |
| tests/ | tests of the measurements, the tester and the co-simulation; own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the crossed-corner and mismatch records, and the notes on design failures |
