=============================
dolmen-gauss design review
=============================

1 Faults found in the plan
==========================

The plan was reviewed before any design work, and reviewed again later by reading alone. Each fault below is given with its failing case, its severity, the fix now in the design, and the test or run that covers it. Figures come from the transistor schematic at the typical corner unless a row says otherwise: the bench figures from the sign-off run of 2026-12-20, 18:32 UTC, on commit 7cb8355, and the review figures from `make review` and `make headroom` on the same circuits. Runs at the other corners come with the corner work, and the column "Corners" says which have been run. These are the first cut's figures; section 3 gives those of the present circuits where a case was run again.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 28 12

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
     - Corners
   * - R1
     - The mixer model's 2 kohm across the inputs takes part of the current, so the transimpedance came out near 58.8 dBohm and below 58.5 at fast_cold.
     - high
     - Transimpedance is the differential output over the current of one source between INP and INN with the mixer model in place, and RF is sized with the model's shunt in the formula. The stab deck prints the TIA's loop gain with the mixer model: 8.57 to 9.80 over the four corners in the sign-off run of 2026-12-20 23:09 UTC.
     - ac bench, figure rt_db (59.70 dBohm at typ and 58.95 to 61.33 dBohm over the four corners, met). The measurement itself is tested on a passive network of known answer, 2 kohm and 1 pF per side at 10 MHz, to 0.01 dB (tests/test_figures.py).
     - typ; all four in the sign-off run
   * - R2
     - Both injector copies switched together put the same charge on INP and INN, so only mismatch reached the output.
     - medium
     - The copies are driven in antiphase. The INN plate rests at VINJ and falls when the INP plate rises.
     - testmode bench prints the TIA output swing in the selected slot: 178.1 mV differential and 5.9 mV common mode in the selected slot at typ.
     - typ
   * - R3
     - 50 ps firing edges drove the TIA and BQ2 far outside their linear range.
     - high
     - Each injector array is fed through an rppd, so the charge arrives with a time constant near 1 ns that scales with the trim.
     - make review: amplitude at half VINJ over full VINJ for the 16 codes, which must be 0.5 within 2 %. 0.5055 to 0.5105 at typ on the first cut, outside the window by 0.1 % at its worst code; 0.5034 to 0.5072 at typ on commit 49a1318 (benches/review.py as `make review` runs it, 2026-12-21 04:02 UTC), met
     - typ
   * - R4
     - A test pin on OUTP and OUTN adds 0.3 to 1 pF, which moves the real pole and the trim.
     - high
     - OUTP and OUTN drive only the next stage and the analog test buffer, 150 fF a side in every mode.
     - Every channel bench loads OUTP and OUTN with 150 fF (benches/channel.py, function supplies), in test mode and in the ac bench alike, and the ac bench measures at the code that the test mode picked.
     - all benches
   * - R5
     - Timing from the STROBE edge included pads and switches that the trim does not scale.
     - medium
     - Peak time runs from the pulse's own leading half-maximum crossing to its peak.
     - make review: one sweep without and one with 300 ps added on the firing path. 360 ps added on the firing path moved every pulse by 362 ps and left the pick at code 2 on the first cut; on commit 49a1318 (benches/review.py, 2026-12-21 04:02 UTC) 358 ps moved every pulse by 356 ps and left the pick at code 6. The tester's own tests add 0.5 ns to every pulse of a synthetic sweep and must get the same code.
     - typ
   * - R6
     - No gate length closed headroom and node capacitance together at ss, -20 C, 1.14 V with low rppd.
     - high
     - Signs by crossed wires, no degeneration in the common-mode inverters, about 9 mV across each degeneration resistor, and L chosen by the sweep.
     - make headroom at slow_cold, at the crossing and at typ. Only L = 0.18 um keeps the rail at 1.10 V or below (1.092 V at the crossing), the cell pole above 4.3 GHz (8.1 GHz) and the gate load of the BQ2 output node under half (40 %). doc/notes/headroom-unit.md
     - slow_cold, crossing, typ
   * - R7
     - Excess phase in the thesis topology lifts BQ2's Q and erodes its phase margin.
     - high
     - No gm-resistor mirror nodes; signs by crossed wires; the damping of BQ2 is pre-distorted by one unit.
     - make review fits f0 and Q of BQ2 alone at codes 0, 7 and 15: f0 of 729, 535 and 408 MHz and Q of 0.785, 0.797 and 0.818, against 538 MHz and 0.94 at the nominal code. BQ1 fits to Q 0.561, 0.573 and 0.585 against 0.60. Those figures are the first cut's, whose BQ2 was a plain biquad (R9). The closed-loop BQ2 is covered by R9, R10 and R15.
     - typ
   * - R8
     - No switch passes 0.60 V at slow_cold.
     - medium
     - VINJ is 0.30 V through NMOS switches wide enough to hold the switch node within 1 % of VINJ while the feed current flows.
     - testmode bench prints the switch node and the plate at FIRE + 0.2 ns and + 1.3 ns: the switch node is at 0.992 of the VINJ pin at FIRE + 1.3 ns and 0.977 at FIRE + 0.2 ns, while the edge is still moving. The pin itself sags 1.8 % behind the tester's 50 ohm. The plate itself charges through the feed rppd by design (R3).
     - typ

2 Cases from the second review
==============================

The cases below were found by reading the plan and the specification. Each was checked with the shortest run that would show it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and its state
   * - S1
     - BQ2's outer loop senses the same output and drives the same first integrator as its inner loop, so the two feedback cells only add, and BQ2 is a plain biquad with a larger feedback gm.
     - high
     - The first cut had gfi and gfo in parallel from v2 to v1. BQ2 is now the closed loop of R9. The numpy run benches/bq2_q.py (in `make review`) states Q against excess phase: with the cell pole at 7.2 GHz and no pre-distortion, 1.315, 1.174 and 1.103 at codes 0, 7 and 15 for the closed loop with X's pole, against 1.192, 1.101 and 1.054 for a plain two-integrator loop with rppd damping, so the outer loop raises Q under excess phase more than a plain loop does, and the damping is pre-distorted for it.
     - fixed (R9)
   * - S2
     - The injector array followed the filter's code, so one sweep injected 0.16 pC at code 0 and 0.30 pC at code 15, against a fixed charge.
     - high
     - The injector has its own code register, ICODE, loaded from CODE_IN at each start and held through the sweep. The tester sweeps again with the picked code as CODE_IN until the pick equals ICODE, and reads the amplitude there.
     - tests/test_seq_cosim.py checks that ICODE holds through a sweep and loads at the next start. The testmode bench shows the fixed charge: within one sweep the amplitude falls with the code (105.3 mV at code 0 down to 80.2 mV at code 15, with the injector held at code 3).
   * - S3
     - Taking the smaller of the inner and outer margins can pass a biquad whose margin through all its feedback is below 50 degrees.
     - high
     - The loop bench also breaks every feedback path at once, ahead of every feedback cell, and pm_deg is the smallest of the three.
     - loop bench: pm_deg 60.8 at typ (inner loop 76.4, all feedback 60.8) and 57.0 to 61.0 over the four corners, met

3 Second round: the plan against the first cut
==============================================

R9 to R13 come from measurements of the first cut against the plan, and R14 to R18 from the second review of the changed plan (BQ2 as a closed loop with its own summing node, the level plan, the TIA's pole, the trim landing). Each case below is listed with the test or run that covers it now. The figures come from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 26 30 8

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
     - State
   * - R9
     - BQ2's outer feedback sensed V2 and drove V1, in parallel with the inner feedback, so BQ2 was a plain biquad.
     - high
     - dg_bq2 is the closed loop of the architecture's section 4.1: g0 into the summing node X (rppd loads to a trip-point reference), g2 from X to V1, g4 from V2 into V1, g7 from V2 into X, kb = 0.37. g4 and g7 take their inputs from their own ports, joined to V2 at the top level.
     - The loop bench breaks at g4's ports (inner, with g7 held open), at g7's ports (outer) and at both (all feedback) by double injection: in the sign-off of commit 49a1318 (``make check``, 2026-12-21 03:38 UTC), on BQ2's extracted layout, the inner break kept 58.7 to 61.9 degrees, the outer break peaked at -8.4 to -8.9 dB and never crossed, and the all-feedback break gave 52.1 to 55.2 degrees (pm_deg) over the four corners. BQ2 alone on its extracted layout, codes 0 and 15: 50.9 to 53.9 degrees (signoff/bq2.toml, SIGNOFF PASS). benches/bq2.py fits BQ2 alone at codes 0, 7 and 15 (R10).
     - fixed
   * - R10
     - The margin row hid an over-damped pair (Q 0.79 at 57 to 61 degrees).
     - high
     - BQ2 alone is held to Q 0.94 within 5 % and to its f0 within 5 % at codes 0, 7 and 15, as rows of the project's configuration (bq2_q, bq2_f0).
     - benches/bq2.py on the extracted layout in the sign-off of commit 49a1318 (``make check``, 2026-12-21 03:38 UTC): Q within 1.7 to 4.1 % of 0.94 (met); f0 within 0.95 to 4.38 % at typ and the slow corners (met) and 9.34 % off at code 0 at fast_cold (missed, in signoff/pending), because the cells and wiring still fill most of v1 and v2 there. At code 7, typ, BQ2 sits at 537.8 MHz against 539.5
     - Q met, f0 open at fast_cold
   * - R11
     - Sections off target (BQ2 632 MHz and Q 0.79, BQ1 515 MHz and Q 0.57, real pole 466 MHz against a TIA pole of 712 MHz), so the trim landed low and the fast transistors with slow passives ran out of codes.
     - high
     - Every array's lsb is 4.33 % of its node at code 7 and its fixed part 0.697 of it, each node measured; BQ1 was set by its magnitude fit; the real pole was refitted to 356 MHz against the TIA's roll-off and against the faster stopband fall that the cells' own poles give BQ1 and the real pole (with those two sections at their ideal responses and the TIA as measured, the refit alone is 394 MHz); rows hold the -6, -12 and -20 dB ratios, the picked code and the landing at 27 C and 1.20 V.
     - ac bench in the sign-off of commit 49a1318 (``make check``, 2026-12-21 03:38 UTC): bandwidth 252.2 to 265.3 MHz (met), f-6/f3 1.402 to 1.414 and f-12/f3 1.939 to 1.978 (met), f-20/f3 2.497 at slow_cold (missed) and 2.559 to 2.568 elsewhere, codes 6, 4, 4 and 10 (met), landing 254.8 to 262.2 MHz (missed at typ and the slow process, one code fast). A section fit at 27 C and 1.20 V at typ and code 7 gave BQ1 389.3 MHz and Q 0.600, the real pole 357.6 MHz, and the channel at 250.4 MHz, but the test pulse there peaks about 21 ps after the nominal time (design note on BQ1 off its target, section 4). benches/review.py at typ and code 7 on commit 49a1318 fits BQ2's pair by its magnitude inside the channel to 518.9 MHz and Q 0.953, 3.6 % below its target, where the complex fit of BQ2 alone gives 537.8 MHz; the magnitude fit folds the cells' excess phase into the pair. A sweep at typ with VINJ of 30 mV instead of 0.30 V moved the peak time at code 6 from 786.8 to 778.4 ps, so the pulse's own amplitude makes 8 ps of the lateness. The model's linear test pulse (``make model-records`` on commit 39b3660, doc/model.md) peaks at 783.7 ps at code 7, before the nominal 799.7 ps, but the model's BQ2 is 3.7 % fast inside the channel, so it does not settle the cause
     - open
   * - R12
     - HD3 of -37.5 to -40.4 dBc at the four corners, from BQ1's input cells at 82 mV a side.
     - high
     - Level plan: the TIA makes 0.8 kohm and the real pole gives back a gain of 1.37, so the filter's cell inputs carry about 60 mV a side at 150 mV of output.
     - hd3 bench in the sign-off of commit 49a1318 (``make check``, 2026-12-21 03:38 UTC): -44.8, -44.3, -46.5 and -43.2 dBc at typ, slow_cold, slow_hot and fast_cold (met, and within the -43 dBc design target). The closed loop's HD3 had come from ripple on VF through X's rppd loads, which 50 pF of MOS capacitance on VF now holds down (design note on HD3 of the closed-loop biquad)
     - fixed
   * - R13
     - VF carried up to 8.4 dB more ripple than VDD near 18.6 MHz, and VT sat 45 to 52 mV below VF.
     - medium
     - The error amplifiers' output stages are PMOS on VDD, so the Miller capacitor ties the pass gates to VDD above the crossover. VT has its own loop, which holds a slice of the TIA inverter on the filter's trip point.
     - benches/psr.sp prints the largest ripple of VF and VT over VDD from 1 kHz to 1 GHz (rows vf_supply_rejection and vt_supply_rejection, at most 0 dB): VF -5.4 to -10.8 dB and VT -3.2 to -6.6 dB over the four corners in the sign-off of commit 49a1318 (``make check``, 2026-12-21 03:38 UTC) (met). The stab deck's replica row: 54.4 to 73.3 degrees (met), with the MOS capacitance of R12 on VF. A planted fault returns the compensation capacitor to vss and must fail the VF row.
     - fixed
   * - R14
     - A wider TIA lowers its own pole through the gate-drain capacitance across RF.
     - high
     - The TIA is 400 um a side (115 um NMOS, 285 um PMOS) with RF near 490 ohm, and the real pole is refitted against its roll-off.
     - stab bench in the sign-off of commit 49a1318 (``make check``, 2026-12-21 03:38 UTC): TIA margin 77.7 to 79.6 degrees (met). The section fit at typ put the TIA's own -3 dB point at 1.22 GHz, and the real pole's refit holds the ratios at typ
     - fixed
   * - R15
     - A fixed damping gave Q 1.04 at code 0 and 0.89 at code 15.
     - high
     - BQ2's arrays are tilted (V1's lsb a larger share of its node than V2's), so the ideal Q falls toward code 0, where the fixed cell poles lift it most. A switched part of G1 could only add conductance as the code rises, the wrong direction.
     - benches/bq2.py in the sign-off of commit 49a1318 (``make check``, 2026-12-21 03:38 UTC): Q at codes 0, 7 and 15 within 4.1 % of 0.94 at every corner, on the extracted layout (met). ``make model-records`` (doc/model.md, section 1) fits BQ2 inside the modelled channel at all 16 codes at typ on commit 39b3660: Q 0.965 to 0.976, from the model with its block parameters at code 7
     - fixed
   * - R16
     - Common-mode cells at X would pull its pole down to 3.8 f0.
     - medium
     - X is loaded by an rppd from each side to a reference of self-connected units, with no cell on X. The schematic puts X's pole at 8.4 f0.
     - With g2 of 8 units and GX scaled with it, X's pole is at 7.4 f0 on the schematic (CX 216 fF against GX of 5.4 mS). The drawn x node adds about 55 fF a side, which puts the pole near 5.8 f0 by the same arithmetic; the margins and Q of R9 and R15 are taken on that layout, and the noise bench gave 0.52 to 0.67 mV (met) in the sign-off of commit 49a1318 (``make check``, 2026-12-21 03:38 UTC)
     - fixed on the schematic, lower on the layout
   * - R17
     - The outer break has no crossover.
     - medium
     - A break that never crosses 0 dB prints its peak gain, held to -3 dB or less by the row bq2_outer_loop; pm_deg is the smallest margin of the breaks that cross, and the all-feedback break must cross.
     - tests/test_loop.py runs the three breaks in ngspice on a linear network of known loop gains, one of which never crosses; tests/test_loops.py checks the double injection against known loops and ngspice's signs. In the sign-off of commit 49a1318 (``make check``, 2026-12-21 03:38 UTC) the outer break peaked at -8.4 to -8.9 dB (row bq2_outer_loop, met)
     - fixed
   * - R18
     - Output offset of 10.3 mV (sigma) over ten seeds at typ.
     - medium
     - Recorded by `make mismatch`, with the bandwidth at the picked code, the transimpedance and BQ2's Q; the specification sets no offset limit.
     - make mismatch from 2026-12-21 04:01 to 04:23 UTC on commit 49a1318 (doc/mismatch.md): output offset -25.7 to +8.1 mV over eight seeds (10.9 mV sample sigma), about the first cut's, f3 248.7 to 259.4 MHz at the picked codes 4 to 6, BQ2's Q 0.852 to 0.975 at code 7
     - recorded

4 Third round: the signed-off channel
=====================================

The signed-off channel was measured against its own rows at each corner's own supply and temperature. The case below is covered by the run in its last column.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 26 30 8

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
     - State
   * - R31
     - Amplitude judged at typ alone; at the corners' own supply and temperature it spans 89.1 to 119.5 mV.
     - high
     - Bench sweeps at the corner. Three injector splits left out. Nodes need a larger MIM share.
     - row testmode_amplitude_corners, missed
     - open

5 Budgets
=========

The power, noise and trim budgets were recomputed with the plan and showed no fault. The figures measured on the transistors are in the README's results table.
