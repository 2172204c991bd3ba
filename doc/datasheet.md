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

The channel is specified over the conditions below. The four locked corners combine them, and the crossed corners of section 11 cover the other combinations.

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

RUN_SENTENCE

The table gives each row of the specification and of the project's own configuration at each locked corner, as signoff recorded it in the run's values.csv. A row on the mismatch samples at typ gives the range over the eight samples. Each bench other than stab, startup and psr trims the channel at 27 C and 1.20 V for the corner's process first and then measures at the corner with the code that the tester procedure picked.

<!-- begin tables: written by doc/datasheet_tables.py -->
<!-- end tables -->

Noise is an estimate from .noise, with the clocked injector idle (FIRE low), because ngspice has no periodic noise analysis. Power is taken from the supply current of the pulse transient at 1.20 V and excludes the sequencer's own supply.

## 6 Typical performance curves

The curves below come from `make plots`, which ran the benches named under each curve on the circuits of commit PLOTS_COMMIT, with BQ2's extracted layout, at PLOTS_TIME. Each channel bench trimmed the channel first.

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

BQ2_TABLES

The model (section 9) sets BQ2 against a plain two-integrator loop with the same lag-free f0 and Q, with every cell's transconductance lagging by one pole. The outer loop's extra cell and X's pole raise Q faster than a plain loop's excess phase does, so BQ2's damping must take back more. The table below comes from `make model-records` (doc/model.md, section 4).

EXCESS_TABLE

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
2. Split the capture at the 16 rising edges of STROBE. In each window, take the pulse's peak (a parabola through the largest sample and its neighbours), its baseline at the window's start, its amplitude, and its peak time, from its own leading half-maximum crossing to its peak.
3. Pick the code whose peak time is nearest the nominal one, which is the ideal fifth-order target's peak time at 250 MHz for the injector's 1 ns time constant.
4. If the pick differs from the injector code of the sweep, sweep again with the code half way towards the pick (the pick itself when one code away) as CODE_IN, inside the bracket that the sweeps so far leave. Stop when the pick equals the injector code. When no code agrees, take the end of the bracket whose own slot is nearest the nominal peak time. At most five sweeps are made.
5. Write the code to CODE_IN and lower TEST.

A garbled capture stops the procedure with a message and no code, and the part is rejected. That is the case for a missing column, an unparsed or non-finite sample, time that does not increase, other than 16 STROBE pulses, a window without a pulse peak inside it, a pulse whose amplitude is under a fifth of the median, a pulse that does not start below half its peak, and a negative pulse ahead of the positive one (swapped output polarity).

### 8.3 Codes and landing

CODES_TEXT

## 9 Model

The Python package model/ (numpy only) describes the channel by its node equations. Each unit transconductor is a two-port whose gm lags by one pole, with its gate-drain capacitance bridging input and output, its gate and drain capacitance, output conductance, static cubic terms at its input and output, and a white noise current. The common-mode cells add a conductance, a capacitance, a cubic term and noise at their nodes. The TIA is its inverter with RF and the capacitance across RF, and the mixer model, the injector (its feed rppd in series with its array) and the rppd loads GX and G1 complete the network, with thermal noise in every rppd. X is a node of BQ2 with its own pole. Each node's capacitance is the sum of the cells' own, the array at the code, the block's wire loads and, in BQ2, the extracted wiring. The model gives the transimpedance, the bandwidth, the -6, -12 and -20 dB points, HD3 at a given level, the output noise and the dynamic range.

The model bench (benches/model.py) takes every parameter at the corner, so benches share no results. It runs the trim as the channel benches do, the channel's ac at the picked code on transistors, and one deck of fixtures at the corner and code: the unit and the common-mode cell as in the schematics and as drawn (the kit's pre-layout estimates off, as the extraction gives BQ2's devices), the TIA, the injector, the arrays and the rppd loads, each driven and held through ac-coupled ports, with .noise runs for the noise currents and DC sweeps for the cubic terms. The model does not read the top level, whose wire loads it takes as 10 fF a net, the layout plan's estimate.

MODEL_TABLE

The model leaves out rail ripple. HD3 on the transistors was set by ripple on VF at twice the signal frequency, which the model's static cubic terms cannot give, so its HD3 lies below the transistors' and is a lower bound. Its noise has no flicker term, which moves nothing above 1 MHz.

## 10 Sequencer logic

LOGIC_TEXT

## 11 Crossed corners and mismatch

CROSS_TEXT

## 12 Open items

Every row that is not met is listed in signoff/pending with its reason and attempts, and CI prints that list. The rows open at the run of section 5 are summarised below.

OPEN_TABLE
