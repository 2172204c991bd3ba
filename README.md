# dolmen-gauss

dolmen-gauss is the pulse-shaping receive channel of an IR-UWB radar chip on IHP SG13G2. A resistive-feedback inverter TIA takes the differential current of a passive mixer, and a fifth-order gm-C filter of source-degenerated inverter transconductors turns it into a Gaussian-shaped differential pulse of 250 MHz bandwidth at 1.2 V. The pole pair of Q 0.94 is a closed-loop biquad, the pair of Q 0.60 a conventional biquad, and a real-pole section drives the output. A replica bias regulates the rail of every transconductor so that one unit has the conductance of an rppd resistor, and a 4-bit trim of cap_cmim arrays scales the filter in frequency. The trim code is chosen by a test mode, in which a sequencer fires a fixed charge into the TIA input at each of the 16 codes and the tester procedure reads the peak time of each pulse.

The channel's datasheet is doc/datasheet.md. It gives the pins, the operating conditions, the characteristics at each corner, the main curves, the closed-loop biquad, the tester procedure, the model, the sequencer's logic runs, the crossed corners and mismatch, and the open items.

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
| BQ2 | g0 15, g7 4, g2 8, g4 4, g3 4 units; GX and G1 rppd | drawn, see below | 538.2 MHz, Q 0.94 |
| BQ1 | gin 4, g21 4, gfb 4, gd 6 units | about 430 fF a side | 389.2 MHz, Q 0.60 |
| RPOLE | gin 6, gl 4 units | about 445 fF a side, 150 fF of it the load | 356 MHz, refitted against the TIA's roll-off |

BQ2 is drawn by one klayout.db script (layout/dg_bq2.py, `make layout`), with common-centroid unit capacitors and dummy rings in its arrays and mirrored differential halves. Its area is 18,185 um2 (signoff's dg_bq2.area_um2 in the run of section 2.2).

![BQ2 layout](doc/plots/bq2_layout.png)

## 2 Results

Every figure below comes from the transistors, with BQ2 from its extracted layout and the other blocks from their schematics with junction areas and estimated wire loads, except the rows that name the model (the Python model with its block parameters taken at the corner) or the sequencer's logic runs. Each row was taken after the trim that the tester procedure chose at 27 C and 1.20 V. The run that made the figures is named in section 2.2.

### 2.1 Specification rows

The table lists every row of the specification's limits with its figure at each corner.

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | State |
|---|---|---|---|---|---|---|
| transimpedance at 10 MHz (dBohm) | 58.5 to 61.5 | 59.82 | 61.33 | 60.40 | 59.20 | met |
| -3 dB bandwidth (MHz) | 230 to 270 | 262.2 | 265.3 | 252.2 | 260.0 | met |
| HD3 at 50 MHz, 150 mV peak (dBc) | at most -40 | -44.84 | -44.31 | -46.46 | -43.23 | met |
| integrated output noise, .noise estimate (mV rms) | at most 0.8 | 0.596 | 0.586 | 0.671 | 0.518 | met |
| closed-loop biquad phase margin in the channel (deg) | at least 50 | 54.6 | 52.1 | 55.2 | 54.0 | met |
| closed-loop biquad alone, extracted layout, codes 0 and 15 (deg) | at least 50 | 52.6 | 50.9 | 53.9 | 53.3 | met (signoff/bq2.toml) |
| supply power (mW) | at most 12 | 4.48 | | | | met (typ only) |
| test-mode amplitude, 8 mismatch samples at typ (mV) | 90 to 110 | 89.3 to 110.1 | | | | missed, pending |
| test-mode amplitude at the corner's own supply and temperature (mV) | 90 to 110 | 103.5 | 118.5 | 103.9 | 103.3 | missed at slow_cold, pending |
| test-mode peak time, smallest step (ps) | at least 1 | 26.5 | 32.6 | 33.8 | 21.2 | met |
| pulse shape error, typ row (%) | at most 3 | 2.07 | | | | met |
| pulse shape error, every corner (%) | at most 3 | 2.07 | 1.98 | 0.72 | 1.58 | met |
| TIA loop phase margin (deg) | at least 45 | 79.4 | 77.7 | 79.6 | 79.2 | met |
| BQ1 loop phase margin (deg) | at least 45 | 72.6 | 69.5 | 72.6 | 72.5 | met |
| common-mode loop phase margin (deg) | at least 45 | 80.3 | 77.8 | 80.7 | 79.5 | met |
| rail regulator loop phase margin (deg) | at least 45 | 63.0 | 73.3 | 72.6 | 54.4 | met |
| start-up (us) | at most 2 | 1.05 | 1.48 | 1.23 | 0.96 | met |
| dynamic range, model: 150 mV peak over the integrated noise (dB, stretch) | at least 46 | 48.05 | 48.18 | 47.02 | 49.30 | met |
| model against transistors, bandwidth (%) | at most 5 | 1.13 | 1.10 | 1.32 | 0.80 | met |
| logic testbench and reset test in Icarus, failures | 0 | 0 of 8,453 checks | | | | met |
| OpenROAD flow of the sequencer, routing and DRC violations | 0 | 0 | | | | met |
| setup slack, slow Liberty, 5 % derate (ns) | at least 0 | 1.031 | | | | met |
| hold slack, fast Liberty, 5 % derate (ns) | at least 0 | 0.126 | | | | met |

The project's own rows are listed below.

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | State |
|---|---|---|---|---|---|---|
| f-6/f3 | 1.369 to 1.453 | 1.414 | 1.402 | 1.413 | 1.412 | met |
| f-12/f3 | 1.931 to 2.051 | 1.978 | 1.939 | 1.972 | 1.974 | met |
| f-20/f3 | 2.528 to 2.684 | 2.568 | 2.497 | 2.559 | 2.561 | missed at slow_cold, pending |
| trim code picked | 2 to 13 (6 to 9 at typ) | 6 | 4 | 4 | 10 | met |
| bandwidth at 27 C and 1.20 V after the trim (MHz) | 242.5 to 257.5 | 262.2 | 260.2 | 260.2 | 254.8 | missed at typ and the slow process, pending |
| VF ripple over VDD, 1 kHz to 1 GHz (dB) | at most 0 | -10.34 | -5.43 | -8.45 | -10.77 | met |
| VT ripple over VDD, 1 kHz to 1 GHz (dB) | at most 0 | -6.58 | -3.24 | -6.19 | -6.51 | met |
| BQ2 alone, Q error at codes 0, 7, 15 (%) | at most 5 | 2.51 | 4.08 | 3.79 | 1.69 | met |
| BQ2 alone, f0 error at codes 0, 7, 15 (%) | at most 5 | 4.38 | 2.37 | 0.95 | 9.34 | missed at fast_cold, pending |
| BQ2 outer loop, peak gain (dB) | at most -3 | -8.71 | -8.37 | -8.89 | -8.50 | met |

Power is taken from the supply current of the pulse transient at 1.20 V and excludes the sequencer's own supply. Noise is an estimate from .noise with the injector idle.

Three causes remain behind the misses. At typ and code 7 the channel is at 250.4 MHz, but its test pulse peaks about 21 ps after the tester's nominal time, so the trim picks the code above and lands 4 to 5 % fast at typ and for the slow process. The drawn BQ2's cells and wiring still fill most of its nodes at code 0, so it is 9.3 % slow there at fast_cold. The test-mode amplitude, read at each corner's own supply and temperature, follows the transimpedance at the held code: the all-MIM test charge does not fall with the partly MIM filter nodes where rppd and MIM are high, and the sections' gains fall by about 2 % each from 27 to 85 C. Over process, supply and temperature it spans 89.1 to 119.5 mV, and three attempts on the injector were left out (design note on the test-mode amplitude at the corners). The design notes on the trim array drawn in blocks, on BQ2's trim range on the redrawn arrays and on BQ1 off its target give the attempts. HD3 was set by ripple on VF at twice the signal frequency, which 50 pF of MOS capacitance on the rail now holds down (design note on HD3 of the closed-loop biquad).

### 2.2 Runs

The figures of section 2.1 come from `make check` on commit be06868 on 2026-12-21 from 18:02 to 18:20 UTC: 313 tests passed, `signoff run signoff/bq2.toml` ended SIGNOFF PASS, and `signoff run signoff/channel.toml` ended SIGNOFF OPEN, with the five rows of signoff/pending as its only failures and its three planted faults caught. The circuits are those of the sign-off of commit 49a1318. The testmode bench now reads its sweep at the corner's own supply and temperature, and every figure outside its two rows agrees with the run of commit 39b3660 to the digits printed in section 2.1.

`make mismatch` (doc/mismatch.md) and `make crossings` (doc/crossings.md) record the mismatch seeds and the crossed corners with the run that made them. At the eight crossed corners the picked codes stay within 3 to 10, HD3 is -41.5 to -46.9 dBc, and every loop margin and start-up time holds. The landing misses at seven of them for the cause above, and the test-mode amplitude at three (89.1 to 111.3 mV, read at each crossing's own supply and temperature). The transimpedance misses at 85 C with fast transistors and bcs passives, at either supply (58.20 dBohm at ff_bcs_hot_lv), and the bandwidth (270.1 MHz), the shape error (3.31 %) and f-20/f3 each miss at one crossing, as signoff/pending lists. Over eight mismatch seeds at typ the output offset is -25.7 to +8.1 mV (10.9 mV sample sigma), and the picked codes are 4 to 6. The design-review runs and the figures in doc/design_review.rst come from the benches named there. The curves below come from `make plots` of 2026-12-21 (06:45 to 07:01 UTC) on the circuits of commit 648c936 and BQ2's extracted layout: the test-mode trim at typ (code 6), whose code the ac bench then took, and the pulse bench at slow_cold and fast_cold with their own trims. The datasheet (doc/datasheet.md, section 6) has the rest of the curves.

![Transimpedance and group delay at typ](doc/plots/ac_typ.png)

![Output pulse at three corners](doc/plots/pulse_corners.png)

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
| `make crossings` | the trim and the test-mode sweep at each crossing's own supply and temperature, the ac, pulse and hd3 benches and the stab and startup decks at the crossed corners, written to doc/crossings.md |
| `make mismatch` | eight mismatch seeds at typ, written to doc/mismatch.md |
| `make model-records` | the model at every code, HD3 against level, the long noise band and BQ2's Q under excess phase, written to doc/model.md |
| `make plots` | the datasheet's curves: their bench runs, then the PNG files in doc/plots/ |
| `make layout`, `make pex` | BQ2's layout into build/layout, its extraction into build/pex |
| `make CORNER=slow_cold pulse` | the main job at another corner |

Each bench can also be run alone, for example `DG_EXTRACTED=build/pex python3 benches/ac.py --corner fast_cold` after `make pex`. Without DG_EXTRACTED a bench outside sign-off takes BQ2's schematic, which holds no wiring, because the block is drawn.

## 5 Run times

The times below were measured on this machine (8 cores) on the present circuits, with BQ2's extracted layout, in the `make check` of section 2.2 unless a row says otherwise. The sweep and the bench runs are over their budgets, which stand as an open item in signoff/pending.

| Run | Measured | Budget |
|---|---|---|
| one test-mode sweep of 16 codes (280 ns transient) | about 63 s of CPU at typ (design note on sweep CPU, section 5) | 40 s |
| one bench run with its trim (two or three sweeps) and its measurement | 1.5 to 4.3 minutes | 90 s |
| the sweep at a corner's own supply and temperature, after the trim | about 54 s of CPU at slow_cold (the testmode bench there took 161 s of CPU for two trim sweeps and this one, 2026-12-21 17:29 UTC) | 40 s |
| the model bench, with its trim, the channel's ac and its fixtures | 1.6 to 2.7 minutes | |
| the sequencer's flow bench (OpenROAD on 2 cores, and its timing runs) | 2.0 minutes | |
| the logic testbench in Icarus | 1 s | |
| `signoff run signoff/channel.toml`, 8 cores | 12.0 minutes of benches, then 5.1 minutes of planted faults | 30 minutes for a whole run |
| `signoff run signoff/bq2.toml` | about 1 minute (its checks 60 s) | |
| `make check` (tests and both sign-off runs) | 18.2 minutes | |
| `python3 -m pytest -q tests`, 313 tests | 21 s | |

The planted wire-load fault reruns the model bench at the four corners, two at a time, and its trims take three sweeps at the slow corners, so it sets most of the faults' time.

## 6 Tools and packages

The benches need ngspice 45 with the OSDI models of the kit, Icarus Verilog for the sequencer in d_cosim and for its testbench, the IHP SG13G2 kit under $PDK_ROOT, and Python 3 with numpy. The layout needs KLayout with the kit's PCells, and its checks and extraction come from `signoff` (KLayout's DRC deck, Magic and Netgen). The sequencer's flow needs OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow) with its ihp-sg13g2 platform, OpenROAD, Yosys with read_slang built in, and the Debian packages time and python3-yaml, which .ci/run installs. The tests use pytest, and `make plots` installs matplotlib. `make` installs the Python packages of requirements.txt.

## 7 Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| layout/ | the klayout.db script of BQ2 and the lumping of its extraction |
| rtl/ | the sequencer and code registers in SystemVerilog, and its self-checking testbench in rtl/tb/ |
| benches/ | ngspice benches and the drivers that trim and measure |
| measure/ | figures from simulation output and the ideal fifth-order target |
| tester/ | the tester procedure, which ships with the channel |
| model/ | the Python model of the channel (numpy only) and its parameter file |
| flow/ | the OpenROAD flow settings, constraints and timing script of the sequencer |
| tests/ | tests of the measurements, the model, the tester, the logic bench and the co-simulation; own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, the design review, the crossed-corner, mismatch and model records, and the notes on design failures |
