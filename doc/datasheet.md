# dolmen-gauss datasheet

## 1 Description

dolmen-gauss is the receive channel of an IR-UWB radar chip on IHP SG13G2. It takes the differential current of a passive mixer and gives a Gaussian-shaped differential pulse of 250 MHz bandwidth at 1.2 V. A resistive-feedback inverter TIA is followed by a fifth-order gm-C filter of source-degenerated inverter transconductors: a closed-loop biquad for the pole pair of Q 0.94 (BQ2), a conventional biquad for the pair of Q 0.60 (BQ1) and a real pole that drives the output. A replica bias regulates the rail of every transconductor, so that one unit has the conductance of an rppd resistor, and a 4-bit trim of cap_cmim arrays scales the filter in frequency. The trim code is chosen by a test mode, in which the sequencer dg_seq fires a fixed charge into the TIA input at each of the 16 codes and the tester procedure reads the peak time of each pulse.

Every figure in this datasheet names the run that made it and says whether it comes from the transistors (the blocks' schematics with junction areas and estimated wire loads, and BQ2 from its extracted layout), from the model, or from the sequencer's logic runs.

## 2 Block diagram

The signal path and the test mode are shown below. The cross (x) marks crossed differential wires, which make the channel non-inverting.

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

The gain is split by a level plan. The TIA makes 0.8 kohm, BQ2 and BQ1 have unity gain and the real pole gives back 1.37, so every cell input in the filter carries about 60 mV a side at 150 mV of output.

## 3 Pins

### 3.1 Channel

The analog block dg_channel has the pins below.

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | mixer current, differential; the mixer model is 2 kohm across and 1 pF to VSS at each pin |
| OUTP, OUTN | output | pulse output, differential, for 150 fF a side (next stage and test buffer) |
| VINJ | supply | test charge level, 0.30 V from the tester through about 50 ohm |
| FIRE | input | test firing from dg_seq, asserted high |
| C0 to C3 | input | filter trim code from dg_seq (CODE) |
| I0 to I3 | input | injector code from dg_seq (ICODE) |
| EN | input | enables the replica bias and both rails, asserted high |
| VDD, VSS | supply | 1.14 to 1.26 V |

### 3.2 Sequencer

dg_seq holds the code registers and the test-mode sequencer, in sg13g2 standard cells on the logic supply.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 250 MHz clock |
| rst_n | input | 1 | asynchronous reset, asserted low; every output goes to 0 |
| test | input | 1 | test mode |
| start | input | 1 | starts a sweep on its rising edge in test mode; asynchronous, synchronised by two flip-flops |
| code_in | input | 4 | trim code written by the tester |
| code | output | 4 | filter code, C0 to C3 |
| icode | output | 4 | injector code, I0 to I3 |
| fire | output | 1 | firing, cycles 2 and 3 of each slot |
| strobe | output | 1 | capture strobe, cycle 2 of each slot |
| done | output | 1 | the sweep has ended |

## 4 Operating conditions

The channel is specified over the conditions below. The four locked corners combine them, and the crossed corners of section 11 cover eight of the other combinations.

| Parameter | Range |
|---|---|
| Supply VDD and logic supply | 1.14 to 1.26 V |
| Temperature | -20 to 85 C |
| MOS process | tt, ss and ff at the locked corners; sf and fs at the crossings |
| rppd and cap_cmim | typical, wcs with ss and bcs with ff at the locked corners; crossed at the crossings |
| Source | mixer model: current source, 2 kohm (rppd) across the inputs, 1 pF (cap_cmim) from each input to VSS |
| Load | 150 fF a side |
| Clock of dg_seq | 250 MHz |
| Trim | at 27 C and 1.20 V, by the procedure of section 8 |

The locked corners are listed below.

| Corner | MOS | rppd, cap_cmim | VDD | Temperature |
|---|---|---|---|---|
| typ | tt | typical | 1.20 V | 27 C |
| slow_cold | ss | wcs | 1.14 V | -20 C |
| slow_hot | ss | wcs | 1.14 V | 85 C |
| fast_cold | ff | bcs | 1.26 V | -20 C |

## 5 Electrical characteristics

The figures of this section, and those that sections 7 to 10 attribute to the run of section 5, come from `make check` on commit be06868, on 2026-12-21 from 18:02 to 18:20 UTC, with the circuits that this datasheet describes. 313 tests passed, `signoff run signoff/bq2.toml` ended SIGNOFF PASS, and `signoff run signoff/channel.toml` ended SIGNOFF OPEN: 27 of its 32 rows were met, the five that failed stand in signoff/pending (section 12), and its three planted faults (a compensation capacitor returned to VSS, a top-level wire load entered a thousand times too large, FIRE one cycle late) were each caught by their rows. The circuits are those of the run of commit 39b3660, and every figure of the table below outside the two testmode rows is the same as in that run to the digits printed.

The table gives each row of the specification and of the project's own configuration at each locked corner, as signoff recorded it in the run's values.csv. A row on the mismatch samples at typ gives the range over the eight samples. The ac, hd3, noise, loop, pulse, testmode and model benches trim the channel at 27 C and 1.20 V for the corner's process first and then measure at the corner with the code that the tester procedure picked. The bq2 bench and the stab, startup and psr decks run at fixed codes, and the logic and flow benches at no analog corner.

<!-- begin tables: written by doc/datasheet_tables.py from build/signoff/channel/spec/values.csv -->

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | From | State |
|---|---|---|---|---|---|---|---|
| transimpedance | 58.5 to 61.5 dBohm | 59.82 | 61.33 | 60.4 | 59.2 | transistors, BQ2 extracted | met |
| bandwidth | 230 to 270 MHz | 262.2 | 265.3 | 252.2 | 260 | transistors, BQ2 extracted | met |
| hd3 | at most -40 dBc | -44.84 | -44.31 | -46.46 | -43.23 | transistors, BQ2 extracted | met |
| noise | at most 0.8 mV rms | 0.596 | 0.5863 | 0.671 | 0.5182 | transistors, BQ2 extracted | met |
| closed_loop_pm | at least 50 deg | 54.56 | 52.14 | 55.18 | 53.98 | transistors, BQ2 extracted | met |
| power | at most 12 mW | 4.481 |  |  |  | transistors, BQ2 extracted | met |
| testmode_amplitude | 90 to 110 mV | 89.31 to 110.1 |  |  |  | transistors, BQ2 extracted | missed |
| testmode_amplitude_corners | 90 to 110 mV | 103.5 | 118.5 | 103.9 | 103.3 | transistors, BQ2 extracted | missed |
| testmode_monotonic | at least 1 ps | 26.47 | 32.6 | 33.8 | 21.18 | transistors, BQ2 extracted | met |
| dynamic_range | at least 46 dB | 48.05 | 48.18 | 47.02 | 49.3 | model | met (stretch) |
| function_typ | at most 3 % | 2.069 |  |  |  | transistors, BQ2 extracted | met |
| function | at most 3 % | 2.069 | 1.977 | 0.7246 | 1.577 | transistors, BQ2 extracted | met |
| model_agreement | at most 5 % | 1.126 | 1.095 | 1.321 | 0.8025 | model | met |
| tia_pm | at least 45 deg | 79.41 | 77.67 | 79.59 | 79.18 | transistors, BQ2 extracted | met |
| biquad_pm | at least 45 deg | 72.6 | 69.47 | 72.57 | 72.52 | transistors, BQ2 extracted | met |
| common_mode_pm | at least 45 deg | 80.27 | 77.76 | 80.66 | 79.51 | transistors, BQ2 extracted | met |
| replica_pm | at least 45 deg | 63.04 | 73.26 | 72.63 | 54.36 | transistors, BQ2 extracted | met |
| startup | at most 2 us | 1.049 | 1.477 | 1.227 | 0.9607 | transistors, BQ2 extracted | met |
| logic_bench | at most 0 | 0 |  |  |  | logic bench | met |
| logic_route | at most 0 | 0 |  |  |  | logic flow | met |
| logic_setup | at least 0 ns | 1.031 |  |  |  | logic flow | met |
| logic_hold | at least 0 ns | 0.1257 |  |  |  | logic flow | met |
| shape_6db | 1.369 to 1.453 | 1.414 | 1.401 | 1.413 | 1.412 | transistors, BQ2 extracted | met |
| shape_12db | 1.931 to 2.051 | 1.978 | 1.939 | 1.972 | 1.974 | transistors, BQ2 extracted | met |
| shape_20db | 2.528 to 2.684 | 2.568 | 2.497 | 2.559 | 2.561 | transistors, BQ2 extracted | missed |
| trim_code | 2 to 13 | 6 | 4 | 4 | 10 | transistors, BQ2 extracted | met |
| trim_code_typ | 6 to 9 | 6 |  |  |  | transistors, BQ2 extracted | met |
| trim_landing | 242.5 to 257.5 MHz | 262.2 | 260.2 | 260.2 | 254.8 | transistors, BQ2 extracted | missed |
| vf_supply_rejection | at most 0 dB | -10.34 | -5.429 | -8.446 | -10.77 | transistors, BQ2 extracted | met |
| vt_supply_rejection | at most 0 dB | -6.582 | -3.239 | -6.194 | -6.507 | transistors, BQ2 extracted | met |
| bq2_q | at most 5 % | 2.514 | 4.082 | 3.791 | 1.689 | transistors, BQ2 extracted | met |
| bq2_f0 | at most 5 % | 4.382 | 2.371 | 0.9549 | 9.341 | transistors, BQ2 extracted | missed |
| bq2_outer_loop | at most -3 dB | -8.708 | -8.37 | -8.895 | -8.504 | transistors, BQ2 extracted | met |

<!-- end tables -->

Noise is an estimate from .noise, with the clocked injector idle (FIRE low), because ngspice has no periodic noise analysis. Power is taken from the supply current of the pulse transient at 1.20 V and excludes the sequencer's own supply.

## 6 Typical performance curves

The curves below come from `make plots` of 2026-12-21 (06:45 to 07:01 UTC) on the circuits of commit 648c936, which are those of this datasheet, with BQ2's extracted layout. The title of each curve names its bench, corner and code. The test-mode trim at typ picked code 6, and the ac, noise and hd3 benches at typ took that code. The pulse bench at slow_cold and fast_cold trimmed the channel itself, and the psr deck holds code 7 untrimmed, as in sign-off. HD3 against level comes from the transistor hd3 bench run at each level; the model's figures against level are in doc/model.md, section 2.

![Transimpedance and group delay at typ](plots/ac_typ.png)

![Output pulse at three corners](plots/pulse_corners.png)

![Test-mode sweep at typ](plots/testmode_typ.png)

![HD3 against output level at typ](plots/hd3_typ.png)

![Output noise density at typ](plots/noise_typ.png)

![Supply rejection of VF and VT at typ](plots/psr_typ.png)

![Drawn BQ2](plots/bq2_layout.png)

## 7 The closed-loop biquad

BQ2 sums its input (g0) and its own output (g7) into a node X, which rppd resistors (GX) load to a reference at the cells' trip point. Its first integrator V1 takes X through g2 and the output through g4, and G1 (rppd) damps V1. With every cell's current written as a positive transconductance times its input, the node equations are:

    CX dvx/dt = g0 vin - GX vx - g7 v2
    C1 dv1/dt = g2 vx  - G1 v1 - g4 v2
    C2 dv2/dt = g3 v1

The inner loop (g3, g4) has wA = sqrt(g3 g4 / (C1 C2)), and the outer loop through X lifts the pair to wA sqrt(1 + kb) with kb = g2 g7 / (GX g4) = 0.37. The DC gain is g0 g2 / (GX g4 (1 + kb)) = 1. Damping comes from G1, pre-distorted so that the pair sits at Q 0.94 with the cells' excess phase and X's own pole (about 5.8 f0 on the drawn block). The units are g0 15, g7 4, g2 8, g4 4 and g3 4.

The table below gives BQ2 alone, driven by the TIA and loaded by BQ1, fitted at codes 0, 7 and 15 (the channel's bq2 bench), its closed-loop margin alone on the extracted layout at codes 0 and 15 (signoff/bq2.toml's loop bench, through all feedback), and the margin inside the channel at the trimmed code (the channel's loop bench), from the run of section 5. The targets are Q 0.94 and 538.2 MHz at code 7 at typ, scaled by the array and by the corner's common scale of BQ1 and the real pole.

| Corner | f0 code 0 (MHz) | Q code 0 | f0 code 7 (MHz) | Q code 7 | f0 code 15 (MHz) | Q code 15 | margin alone, code 0 (deg) | code 15 (deg) | margin in the channel (deg) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 740.2 | 0.916 | 537.9 | 0.946 | 406.7 | 0.940 | 53.3 | 55.0 | 54.6 |
| slow_cold | 682.5 | 0.948 | 478.1 | 0.978 | 355.2 | 0.971 | 50.9 | 52.8 | 52.1 |
| slow_hot | 672.4 | 0.904 | 470.6 | 0.930 | 348.9 | 0.923 | 53.9 | 55.9 | 55.2 |
| fast_cold | 816.3 | 0.933 | 609.7 | 0.949 | 475.3 | 0.956 | 52.6 | 54.1 | 54.0 |

The margin through all feedback is set by the pair's Q: 50 degrees holds while Q stays below about 1.04. The outer loop never crosses 0 dB; its peak gain with the inner loop closed is -8.4 to -8.9 dB (row bq2_outer_loop).

The model (section 9) sets BQ2 against a plain two-integrator loop with the same lag-free f0 and Q, with every cell's transconductance lagging by one pole. The outer loop's extra cell and X's pole raise Q faster than a plain loop's excess phase does, so BQ2's damping must take back more. The table below comes from `make model-records` (doc/model.md, section 4).

| Cell pole over f0 | BQ2 closed loop, Q | Plain loop, Q |
|---|---|---|
| none | 0.918 | 0.918 |
| 40.0 | 0.970 | 0.956 |
| 20.0 | 1.031 | 0.999 |
| 13.6 | 1.096 | 1.043 |
| 10.0 | 1.178 | 1.099 |
| 7.0 | 1.334 | 1.202 |
| 49.1 (the drawn unit) | 0.960 | 0.948 |

Without lag both loops have Q 0.918 at 566 MHz, which is the pre-distorted design. With the drawn unit's own pole (49 times f0) BQ2's Q rises by 0.042 to 0.960 and the plain loop's by 0.030 to 0.948, and the gap grows as the cell pole falls (1.096 against 1.043 at 13.6 f0). In this model the closed loop therefore does not hold Q better than a plain loop under excess phase, and the design takes the extra Q back with the pre-distorted G1.

## 8 Trim and test mode

### 8.1 Sequence

In test mode dg_seq sweeps the 16 codes in slots of four clock cycles (16 ns a slot, 256 ns a sweep). It sets the code in the first cycle, raises FIRE and STROBE in the second, lowers STROBE in the third and FIRE after the third. Each rising edge of FIRE charges the INP injector array from VSS to VINJ and discharges the INN array from VINJ to VSS through their rppd feeds, so a differential charge reaches the TIA as a pulse with a time constant of about 1 ns. The injector arrays follow ICODE, which takes CODE_IN when the sweep starts and holds through it, so the charge is the same in every slot. After the 64th cycle DONE is asserted and CODE returns to CODE_IN. ICODE holds while DONE is high, so that it still names the sweep just run after the tester writes its pick.

The sequencer's states are listed below.

| Condition | CODE | ICODE | FIRE, STROBE | DONE |
|---|---|---|---|---|
| reset (rst_n low) | 0 | 0 | low | low |
| TEST low | CODE_IN, one clock later | CODE_IN | low | low |
| TEST high, START rises | 0, then the slot's code | CODE_IN at the start, held | per slot | low |
| after the 64th cycle | CODE_IN | held | low | high |
| START during a sweep | no effect | held | per slot | low |
| TEST falls during a sweep | CODE_IN at the next clock | CODE_IN | low at the next clock | low |

### 8.2 Tester procedure

The procedure ships with the channel as tester/procedure.py (`python3 -m tester.procedure CAPTURE --nominal-ps T`). It reads a capture of the differential output and STROBE (columns time, vdiff, strobe) and proceeds as follows.

1. Write the starting code (7) to CODE_IN, raise TEST and START, and capture until DONE.
2. Split the capture at the 16 rising edges of STROBE. In each window, take the pulse's peak (a parabola through the largest sample and its neighbours), its baseline at the window's start, its amplitude, and its peak time, from its own leading half-maximum crossing to its peak. The capture is averaged over sweeps until each slot's peak time repeats within 1 ps, because a single capture carries the channel's own output noise.
3. Pick the code whose peak time is nearest the nominal one, which is the ideal fifth-order target's peak time at 250 MHz for the injector's 1 ns time constant.
4. If the pick differs from the injector code of the sweep, sweep again with the code half way towards the pick (the pick itself when one code away) as CODE_IN, inside the bracket that the sweeps so far leave. Stop when the pick equals the injector code. When no code agrees, take the end of the bracket whose own slot is nearest the nominal peak time. At most five sweeps are made.
5. Write the code to CODE_IN and lower TEST.

A garbled capture stops the procedure with a message and no code, and the part is rejected. That is the case for a missing column, an unparsed or non-finite sample, time that does not increase, other than 16 STROBE pulses, a window without a pulse peak inside it, a pulse whose amplitude is under a fifth of the median, a pulse that does not start below half its peak, and a negative pulse ahead of the positive one (swapped output polarity).

### 8.3 Codes and landing

The trim is searched at 27 C and 1.20 V for each corner's process and passives, and the corner's benches then measure with the picked code. The codes and the bandwidth at 27 C and 1.20 V after the trim (the landing) are listed below for the run of section 5.

| Corner | Trim searched for | Code | Landing (MHz) | Window (MHz) |
|---|---|---|---|---|
| typ | tt, typical passives | 6 | 262.2 | 242.5 to 257.5 |
| slow_cold | ss, wcs passives | 4 | 260.2 | 242.5 to 257.5 |
| slow_hot | ss, wcs passives | 4 | 260.2 | 242.5 to 257.5 |
| fast_cold | ff, bcs passives | 10 | 254.8 | 242.5 to 257.5 |

The two slow corners share their trim, because it is searched at 27 C and 1.20 V for the same process and passives.

The crossed corners pick codes 3 to 10 (section 11), and the mismatch seeds at typ codes 4 to 6. No corner or crossing picks 0, 1, 14 or 15.

The test amplitude is read as a tester reads it at a corner: one sweep at the corner's own supply and temperature, with the picked code as CODE_IN, so that ICODE equals it. The amplitude follows the channel's transimpedance at the held code, and it leaves the 90 to 110 mV window at the slow process when cold and at the fast process when hot. The test charge is an all-MIM copy of a filter node that is only partly MIM, so it does not fall with the node where rppd and MIM are high, and the filter sections' gains fall by about 2 % each from 27 to 85 C. The figures over process, supply and temperature and three attempts on the injector are in the design note on the test-mode amplitude at the corners, and section 12 lists the row.

The landing misses its window (242.5 to 257.5 MHz) at typ and for the slow process. At typ and code 7 the channel is at 250.4 MHz, but its test pulse peaks about 15 ps after the nominal 800 ps (814.7 ps in the sweep of section 6, injector at code 6), so the tester picks code 6, where the channel is at 262.2 MHz. A sweep at typ with VINJ of 30 mV instead of 0.30 V put the peak time at code 6 at 778.4 ps against 786.8 ps, so the pulse's own amplitude makes only about 8 ps of the lateness, and the rest is in the channel's small-signal response. BQ2 inside the channel fits by its magnitude to 518.9 MHz at code 7 (3.6 % low), against 537.8 MHz for its complex fit alone, because the magnitude fit folds the cells' excess phase into the pair; that phase delays the pulse without moving the -3 dB point much. Section 12 lists the attempts.

## 9 Model

The Python package model/ (numpy only) describes the channel by its node equations. Each unit transconductor is a two-port whose gm lags by one pole, with its gate-drain capacitance bridging input and output, its gate and drain capacitance, output conductance, static cubic terms at its input and output, and a white noise current. The common-mode cells add a conductance, a capacitance, a cubic term and noise at their nodes. The TIA is its inverter with RF and the capacitance across RF, and the mixer model, the injector (its feed rppd in series with its array) and the rppd loads GX and G1 complete the network, with thermal noise in every rppd. X is a node of BQ2 with its own pole. Each node's capacitance is the sum of the cells' own, the array at the code, the block's wire loads and, in BQ2, the extracted wiring. The model gives the transimpedance, the bandwidth, the -6, -12 and -20 dB points, HD3 at a given level, the output noise and the dynamic range.

The model bench (benches/model.py) takes every parameter at the corner, so benches share no results. It runs the trim as the channel benches do, the channel's ac at the picked code on transistors, and one deck of fixtures at the corner and code: the unit and the common-mode cell as in the schematics and as drawn (the kit's pre-layout estimates off, as the extraction gives BQ2's devices), the TIA, the injector, the arrays and the rppd loads, each driven and held through ac-coupled ports, with .noise runs for the noise currents and DC sweeps for the cubic terms. The model does not read the top level, whose wire loads it takes as 10 fF a net, the layout plan's estimate.

The table gives the model against the transistors at each locked corner, from the model bench in the run of section 5. Both bandwidths are taken at the code that the trim picked, at the corner's conditions. Noise and HD3 are the model's own figures; the transistors' are in section 5.

| Corner | Code | Model f3 (MHz) | Transistors f3 (MHz) | Difference (%) | Model noise (mV rms) | Dynamic range (dB) | Model HD3 (dBc) | Model peak time (ps) |
|---|---|---|---|---|---|---|---|---|
| typ | 6 | 265.2 | 262.2 | 1.13 | 0.593 | 48.1 | -61.2 | 749.6 |
| slow_cold | 4 | 268.2 | 265.3 | 1.10 | 0.585 | 48.2 | -48.3 | 764.2 |
| slow_hot | 4 | 255.5 | 252.2 | 1.32 | 0.669 | 47.0 | -73.3 | 785.5 |
| fast_cold | 10 | 262.1 | 260.0 | 0.80 | 0.514 | 49.3 | -53.7 | 754.1 |

The model lies 0.8 to 1.3 % above the transistors in bandwidth, within the specification's 5 % and the 2 % aimed at. Inside the channel at typ and code 6, with the model's parameters of that run, the model's sections agree with the transistors' own fits (benches/channel.py section_fits, one ac run of the channel on the same circuits) as follows: the TIA's -3 dB point 1217 against 1209 MHz, BQ1 411.9 MHz and Q 0.602 against 408.6 MHz and 0.599, the real pole 372.5 against 373.4 MHz, and BQ2 557.2 MHz and Q 0.969 against 537.4 MHz and 0.956. BQ2 is the model's largest error (3.7 % in f0), and every section but the real pole (0.2 % slow) errs fast, so the bandwidth's 1.1 % is not a cancellation (design note on the model of the drawn BQ2). The noise lies within 0.8 % of the transistors' .noise estimate at every corner. BQ1 makes 58 % of the noise power, BQ2 24 %, the real pole 14 %, the TIA 3 % and the mixer's rppd under 1 %.

The dynamic range is 47.0 to 49.3 dB, the 150 mV peak over the integrated noise as the specification defines it, which meets the stretch row's 46 dB. A sine of 150 mV peak has an rms 3 dB lower, so its dynamic range would be 44.0 to 46.3 dB.

The model's test pulse, with the plates stepped by VINJ at once, peaks 749.6 ps after its half maximum at typ and code 6, against 786.8 ps in the transistors' sweep and 778.4 ps in a transistor sweep with VINJ of 30 mV. The model's faster BQ2 accounts for part of that.

`make model-records` (doc/model.md) gives the model at all 16 codes at typ (BQ2's Q 0.965 to 0.976 and BQ1's 0.586 to 0.612), HD3 against level by section, the noise over 1 kHz to 100 GHz by section, and the table of section 7.

The model leaves out rail ripple. HD3 on the transistors was set by ripple on VF at twice the signal frequency, which the model's static cubic terms cannot give, so its HD3 lies below the transistors' and is a lower bound. Its noise has no flicker term, which moves nothing above 1 MHz.

## 10 Sequencer logic

dg_seq is checked by a self-checking testbench in Icarus (rtl/tb/dg_seq_tb.sv, run by benches/logic.py). It holds a reference model of the sequence written cycle by cycle from section 8.1 and compares every output at every falling clock edge, and any unknown (X or Z) output is a failure. Its sequences are a reset test (reset asserted with unknown and then random inputs, and again in the middle of a sweep), normal mode at six CODE_IN values, a full sweep of 16 slots, ICODE held while CODE_IN changes, START pulsed and held during a sweep, TEST dropped during a sweep and while DONE is high, a second sweep after DONE, START at the end of a sweep, and START at eight offsets from the clock edge. A run that stops short of its 8,453 checks or of its nine sequences counts as failed.

The block goes through the kit's stock OpenROAD flow for ihp-sg13g2 (flow/config.mk, run by benches/flow.py) with the slow and fast Liberty corners, 83 cells of which 21 are flip-flops, on a die of 141 by 147 um that the platform's power ring sets. The clock is 4 ns. TEST, START, CODE_IN and RST_N are timed as inputs with 1 ns of the period outside the block, and the outputs leave 1 ns for the level bridges to the arrays. The flow's own extraction (6_final.spef, nominal) is timed one corner at a time with a derate of 5 % early and late, the slow Liberty for setup and the fast one for hold.

The figures of the run of section 5 are listed below.

| Figure | Value | Limit |
|---|---|---|
| testbench failures (logic.failures), with unknown outputs counted | 0 of 8,453 checks | 0 |
| routing and DRC violations after the flow (flow.violations) | 0 | 0 |
| worst setup slack, slow Liberty, 5 % derate (flow.setup_slack_ns) | 1.031 ns | at least 0 |
| worst hold slack, fast Liberty, 5 % derate (flow.hold_slack_ns) | 0.126 ns | at least 0 |

The worst setup path runs from the TEST input to CODE[3] through the hold-repair cells that the flow adds on the inputs, and the worst hold path is the synchroniser's own step. The planted logic fault (FIRE decoded one cycle late) makes the testbench report failures, and it is one of the configuration's [[fault]] entries.

Some behaviour is exactly as built and worth knowing at the tester. CODE and ICODE are registers, so they follow CODE_IN one clock later and only while the clock runs. TEST falling returns the block to normal mode at the next clock edge, so FIRE can stay high for one more cycle. A START that rises in the last two cycles of a sweep reaches the edge detector after the sweep has ended and starts a new one right after DONE. A START held high through the release of reset with TEST high starts a sweep, because reset clears the synchroniser. DONE stays high until TEST falls or the next sweep starts.

## 11 Crossed corners and mismatch

`make crossings` (doc/crossings.md) trims and measures the channel at eight crossed corners: slow transistors with low passives at -20 C and 1.14 V, slow transistors with high passives at 85 C and 1.26 V, fast transistors with low passives at 85 C and 1.14 V, fast transistors with high passives at -20 C and 1.26 V, and the sf and fs corners at 27 C and at -20 C and 1.14 V. The run on commit e314574 (2026-12-21 17:55 to 18:01 UTC, the circuits of this datasheet) gives the figures below. The test amplitude comes from a sweep at each crossing's own supply and temperature with the code picked at 27 C and 1.20 V.

| Corner | Code | Rt (dBohm) | f3 (MHz) | Landing (MHz) | f-20/f3 | Shape (%) | HD3 (dBc) | Test amplitude (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_bcs_cold | 10 | 59.80 | 267.5 | 262.7 | 2.514 | 2.35 | -46.9 | 111.3 |
| ss_wcs_hot_hv | 4 | 60.41 | 253.2 | 260.2 | 2.554 | 0.80 | -46.5 | 104.6 |
| ff_bcs_hot_lv | 10 | 58.20 | 247.4 | 254.8 | 2.627 | 0.26 | -42.6 | 89.1 |
| ff_wcs_cold | 3 | 60.71 | 270.1 | 264.9 | 2.557 | 3.31 | -41.5 | 109.2 |
| sf_typ | 6 | 59.95 | 262.7 | 262.7 | 2.563 | 2.10 | -44.8 | 105.1 |
| fs_typ | 6 | 59.75 | 262.1 | 262.1 | 2.569 | 2.06 | -44.6 | 102.7 |
| sf_cold_lv | 6 | 60.37 | 267.4 | 262.7 | 2.538 | 2.57 | -44.0 | 110.8 |
| fs_cold_lv | 6 | 60.17 | 267.2 | 262.1 | 2.542 | 2.59 | -44.0 | 108.5 |

Every loop margin and start-up time holds at the crossings (TIA 77.4 to 81.1 deg, BQ1 70.2 to 76.0, common mode 74.9 to 81.4, rails 58.3 to 84.1, start-up 0.96 to 1.89 us). What misses is the landing at seven of them, the transimpedance at 85 C with fast transistors and bcs passives, at either supply (58.20 against 58.5 dBohm at ff_bcs_hot_lv; the slow process at 85 C gives 60.40 dBohm at 1.14 V in section 5 and 60.41 at 1.26 V above, so the supply moves it by about 0.01 dB), the bandwidth and the shape error at ff_wcs_cold (270.1 MHz, 3.31 %), f-20/f3 at ss_bcs_cold (2.514), and the test amplitude at ss_bcs_cold (111.3 mV), sf_cold_lv (110.8 mV) and ff_bcs_hot_lv (89.1 mV).

`make mismatch` (doc/mismatch.md) trims and measures eight fixed seeds of the kit's mismatch at typ, on commit 49a1318 (2026-12-21 04:01 to 04:23 UTC), whose circuits are those of this datasheet. The picked codes are 4 to 6, the bandwidth at the pick 248.7 to 259.4 MHz, the transimpedance 59.19 to 60.39 dBohm, BQ2's Q at code 7 0.852 to 0.975, and the output offset -25.7 to +8.1 mV (10.9 mV sample sigma). The specification sets no offset limit. The test-mode amplitude over the same eight seeds is a row of section 5.

## 12 Open items

Every row that is not met is listed in signoff/pending with its reason and attempts, and CI prints that list. The rows open at the run of section 5 are summarised below.

| Row | Best figure | Limit | Reason |
|---|---|---|---|
| trim_landing | 254.8 MHz for the fast process; 262.2 MHz at typ and 260.2 MHz for the slow process | 242.5 to 257.5 MHz | the test pulse peaks late against the channel's bandwidth, so the trim picks the code above (section 8.3) |
| testmode_amplitude | 89.3 to 110.1 mV over the eight samples | 90 to 110 mV | the samples spread by 21 mV about 99.7 mV, so both ends sit just outside; the pick sets the amplitude, as for the landing |
| testmode_amplitude_corners | 89.1 to 119.5 mV over process, supply and temperature | 90 to 110 mV | the test charge does not follow the partly MIM filter nodes over process, and the sections' gains fall with temperature; three attempts on the injector left out (section 8.3) |
| shape_20db | 2.497 at slow_cold, 2.558 to 2.568 elsewhere | 2.528 to 2.684 | the slow corners pick code 4, where BQ2 is slower against the other sections than at code 7 |
| bq2_f0 | 9.34 % at fast_cold and code 0, at most 4.38 % elsewhere | 5 % | the cells and the rows' wiring fill most of BQ2's nodes at code 0, so its range is 1.72 at fast_cold against 1.93 |
| crossed corners | see section 11 | the specification's rows | the landing at seven crossings, the test amplitude at three, the bandwidth, the shape error and f-20/f3 at one each, and the transimpedance at 85 C with fast transistors and bcs passives, at either supply |
| sweep CPU | about 63 s of CPU for one test-mode sweep, 1.5 to 4.3 minutes for a bench run with its trim | 40 s and 90 s | section 5 of the design note on sweep CPU |
| plate switch at the slow corners | 0.987 of the VINJ pin at FIRE + 1.3 ns | 0.99 | the feed current still flows through the switch at that time; 0.991 at typ and 0.994 at fast_cold |
| BQ1 and the real pole drawn | schematics with estimated wire loads | a configuration of kind analog each, with its locked row | not built yet |

The first five are rows of sign-off, which signoff lists as failed and signoff/pending as open. Three or more attempts are recorded for each in the design notes named in signoff/pending. The node budget of the drawn BQ2 behind bq2_f0 is an open item of its own there, with its next steps.
