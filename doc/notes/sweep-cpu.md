# Test-mode sweep over its CPU budget

## 1 Failure

One 280 ns test-mode sweep of the whole channel took 308 s of CPU with a 10 ps step limit and reltol of 1e-4, against a budget of 40 s.

## 2 Cause

The channel holds about 330 MOS devices, 160 rppd and 230 cap_cmim, which makes 2,300 equations. Device evaluation takes 85 % of the time. ngspice also cuts trtol to 1 when XSPICE devices are present, which forces small steps at every bridge event.

## 3 Attempts

The table below lists the settings that were tried on one full sweep at the typical corner, in runs outside the benches on the circuits of that time.

| Setting | CPU |
|---|---|
| gear, reltol 1e-4, 10 ps step limit | 308 s |
| gear, reltol 1e-3, 100 ps step limit | 72 s |
| trapezoidal, reltol 1e-3, 100 ps step limit | 65 s |
| trapezoidal with xtrtol 7 | 65 s |
| gear, reltol 1e-3, 100 ps step limit, xtrtol 7 | 56 s |
| KLU in place of the sparse solver | slower than sparse |

The last gear setting is used. The sweep is still over its budget, and a bench run that needs two to five sweeps is over its own budget of 90 s. Both stand as open items. Fewer devices per unit, or a sweep of fewer slots, would be the next steps; the unit count is fixed by the specification's one instance per matched unit.

## 4 Second round

The channel has since grown to about 3,800 equations (499 PSP103 and at least 331 rppd instances), and one sweep took 117 to 139 s of CPU at typ on the rebuilt circuits. Runs of the sweep deck alone, compared by Newton iterations because the machine's load moved the CPU per iteration by 20 %, gave the results below. Each deviation is the largest over the 16 firings against the run with the present settings.

| Setting | Iterations at typ | Peak time | Amplitude |
|---|---|---|---|
| present (gear, reltol 1e-3, 100 ps) | 17,207 | | |
| gminsteps=0 | 14,426 | 0 | 0 |
| and KLU | 14,445 | 0 | 0 |
| and abstol 1e-10, vntol 1e-5 | 13,350 | 0.03 ps | 0.001 % |
| reltol 2e-3 | 13,135 | 1.9 ps | 0.06 % |
| 200 ps step limit | 11,950 | 46 ps | 0.6 % |
| clock fed digitally, trapezoidal | 10,637 | 11 ps | 0.7 % |

Gmin stepping failed at tt and ss before source stepping found the operating point, and skipping it gave the same node voltages at typ and at four crossed corners. The fourth row is now in the sweep deck: the same picked code at typ, slow_cold and fast_cold, 84 s against 117 s of CPU in a pair of runs at typ. The budget of 40 s is about 6,000 iterations at the measured 5 to 8 ms each, and the 100 ps step limit alone forces about 2,800 steps of 2.6 iterations, so the sweep stays over its budget.

A reference with a 10 ps step limit showed that the 100 ps gear step biases every peak time by 12 to 14 ps and the amplitude by up to 1.3 %, about a third of a code step. Trapezoidal integration with a 50 ps limit comes within 0.7 ps of the reference at about the iterations of the present settings, but it moves every peak time and with it the picked codes, so it was not taken in this round and stands open.

## 5 Third round

The sweep deck now drives the clock with a sine, integrates with the trapezoidal rule at steps up to 400 ps, and holds the step near 60 ps from each firing to past its peak with a step pacer. In a trim, the later sweeps start from the first sweep's operating point. At typ and slow_cold it picks the reference's code and stays within 1.6 ps and 0.16 % of it, with two thirds of the iterations of the gear deck. It is still over the budget of 40 s.

### 5.1 Reference

Every setting below is judged against one run with gear, reltol 1e-4 and a 10 ps step limit at code 7, on the circuits of that time with the extracted BQ2. A trapezoidal run at the same step agreed with it within 0.04 ps and 0.01 % at slow_cold. The reference picks code 6 at typ and code 3 at slow_cold. The slow_cold pick is close, because code 3 lies only 2.6 ps nearer the nominal peak time than code 2, so an error that delays both peaks by 1.3 ps moves it.

### 5.2 Where the time goes

The gear deck at typ took 149 s of CPU and 13,627 iterations, split as below.

| Part | Measured |
|---|---|
| operating point, source stepping after a failed Newton attempt | 872 iterations, 8.5 s |
| transient points at the 100 ps limit | 2,282 of 4,606 |
| points in the first 250 ps after a rising clock edge, where the sequencer's outputs also switch | 1,053 |
| points in the first 250 ps after a falling clock edge, where nothing else moves | 645 |
| matrix load, which is device evaluation | 124 s of the 145 s transient |
| factorisation, solution and truncation error | 7.7 s, 2.1 s and 5.6 s |

After every breakpoint ngspice cuts the step to a tenth of the one before and drops to first order, and the step can then only double. The pulse clock set four breakpoints a period, and the bridges set two at every output edge. A profile of a short sweep put 46 % of the run in the PSP103 model and 13 % in the maths library that it calls, against 5 % in the rppd model.

The tester procedure adds a delay of its own, because it interpolates the half-maximum crossing linearly and fits the peak with a parabola. The reference waveform read on a 100 ps grid gives peak times 0.3 to 2.5 ps late, and on a 60 ps grid 0.2 to 0.9 ps late.

### 5.3 Attempts

The runs are listed below. They were made on the sweep deck alone, two at a time beside other jobs, and the CPU per iteration moved between 6.9 and 10.9 ms with the load, so the iterations are the fairer measure of cost. Each deviation is the largest over the 16 firings.

| Setting | Corner | CPU | Iterations | Peak time | Amplitude | Code |
|---|---|---|---|---|---|---|
| reference, gear, 10 ps | typ | 703 s | 72,492 | | | 6 |
| reference, gear, 10 ps | slow_cold | 643 s | 73,474 | | | 3 |
| trapezoidal, 10 ps | slow_cold | 589 s | 72,678 | 0.04 ps | 0.01 % | 3 |
| gear, 100 ps, pulse clock (the deck before) | typ | 149 s | 13,627 | 15.3 ps | 0.78 % | 6 |
| gear, 100 ps, pulse clock (the deck before) | slow_cold | 121 s | 14,162 | 13.3 ps | 0.75 % | 2 |
| sine clock, gear, 100 ps | typ | 97 s | 10,899 | 20.8 ps | 0.89 % | 6 |
| pulse clock, trapezoidal, 100 ps | typ | 102 s | 12,922 | 2.6 ps | 0.39 % | 6 |
| sine clock, trapezoidal, 100 ps | typ | 71 s | 9,880 | 3.4 ps | 0.41 % | 6 |
| sine clock, trapezoidal, 150 ps | typ | 63 s | 8,585 | 8.8 ps | 0.98 % | 6 |
| sine clock, trapezoidal, 200 ps | typ | 55 s | 7,756 | 18.8 ps | 1.57 % | 6 |
| sine clock, trapezoidal, 400 ps, trtol 1 | typ | 84 s | 9,991 | 68.2 ps | 2.33 % | 4 |
| sine clock, trapezoidal, 400 ps, trtol 0.3 | typ | 115 s | 12,145 | 42.8 ps | 1.49 % | 5 |
| sine clock, trapezoidal, 400 ps, trtol 0.1 | typ | 124 s | 15,228 | 24.0 ps | 0.88 % | 6 |
| sine clock, gear with maxord 4, 150 ps | typ | 76 s | 9,566 | 48.6 ps | 1.05 % | 5 |
| sine clock, trapezoidal, 100 ps, nodeset | typ | 80 s | 9,025 | 3.4 ps | 0.41 % | 6 |
| clock at 1.0 ns with time points, trapezoidal, 100 ps | typ | 96 s | 10,311 | 3.9 ps | 0.42 % | 6 |
| pacer on fixed windows, two phases, 400 ps | typ | 76 s | 8,316 | 3.4 ps | 0.54 % | 6 |
| pacer on fixed windows, four phases, 400 ps | typ | 74 s | 8,206 | 3.5 ps | 0.56 % | 6 |
| the same, clock at 1.0 ns with time points | typ | 72 s | 7,655 | 78.1 ps | 3.31 % | 4 |
| the same, clock at 1.1 ns with time points | typ | 69 s | 8,031 | 3.8 ps | 0.58 % | 6 |
| the same with minbreak 60 ps | typ | 63 s | 8,031 | 3.8 ps | 0.58 % | 6 |
| pacer on STROBE, 1.13 GHz, 400 ps | typ | 68 s | 7,666 | 4.2 ps | 0.49 % | 6 |
| pacer on STROBE, 1.13 GHz, 400 ps | slow_cold | 72 s | 7,914 | 4.1 ps | 0.42 % | 2 |
| pacer on STROBE, 1.13 GHz, 800 ps | typ | 65 s | 7,633 | 4.0 ps | 0.53 % | 6 |
| pacer on STROBE, 1.0 GHz, 400 ps | typ | 70 s | 7,674 | 5.9 ps | 0.67 % | 6 |
| pacer on STROBE, 2 GHz, 400 ps (chosen) | typ | 68 s | 8,935 | 0.96 ps | 0.16 % | 6 |
| pacer on STROBE, 2 GHz, 400 ps (chosen) | slow_cold | 62 s | 8,951 | 1.6 ps | 0.12 % | 3 |
| the chosen deck with the first sweep's nodeset | typ | 67 s | 8,057 | 0.96 ps | 0.16 % | 6 |
| the chosen deck with chgtol 1e-13 | typ | 50 s | 6,948 | 2.9 ps | 0.13 % | 6 |
| the chosen deck with chgtol 1e-12 | typ | 39 s | 5,090 | 53.5 ps | 3.07 % | 4 |
| chgtol 1e-12, pacer at 100 mA | typ | 61 s | 7,368 | 2.7 ps | 0.07 % | 6 |
| chgtol 1e-12, pacer at 100 mA | slow_cold | 53 s | 7,709 | 2.8 ps | 0.18 % | 2 |
| chgtol 1e-11, pacer at 100 mA | typ | 52 s | 6,688 | 3.2 ps | 0.12 % | 6 |
| chgtol 1e-11, pacer at 100 mA | slow_cold | 47 s | 7,150 | 3.5 ps | 0.28 % | 2 |

Gear delays every peak by 6 to 15 ps at 100 ps steps. The trapezoidal rule has a sixth of that error at the same step, but the error grows with the square of the step. Truncation-error control does not follow the pulse. With a 400 ps limit it cut the step to about 10 ps at every switching edge and still took 100 to 400 ps through the smooth output pulse, so a tighter trtol cost more than the 100 ps limit and stayed late. A larger chgtol saves a sixth to a quarter of the iterations, but it loosens the steps through the firing edge and moves the slow_cold pick, so chgtol stays at its default. Skipping the first Newton attempt of the operating point (noopiter) saved 100 iterations at typ and fast_cold, but it would also skip the Newton start from a nodeset, so it is not used.

A sine clock alone removed a fifth to a quarter of the iterations, but the sequencer then samples at the first time point after the crossing, up to one step late. A 0 V PWL source in series with the sine puts a time point 1 ps after each rising crossing and costs about 4 % of the iterations. The deck's reset and START edges fell on the instants of rising clock edges (5 and 9 ns), so which edge sampled START depended on the time points. With the clock crossing 25 ps earlier and exact time points the sweep began one clock later, and the pulses left pacer windows fixed in time (the 78 ps row). The clock now crosses at 1.1 ns and every 4 ns after, 50 ps after the controls settle, and the sweep keeps the slot timing of the reference.

### 5.4 Chosen setting

The sweep deck contains the following.

| Part | Setting |
|---|---|
| clock | 250 MHz sine from 0 to VDDD through 200 ohm, rising through VDDD/2 at 1.1 ns, with a 0 V PWL in series that places a time point 1 ps after each rising crossing |
| integration | trapezoidal, reltol 1e-3, abstol 1e-10, vntol 1e-5, xtrtol 7, KLU, no gmin stepping, step limit 400 ps |
| step pacer | four isolated nodes of 1 pF and 1 kohm, each fed 1 mA at 2 GHz in its own phase, scaled by STROBE |
| step check | a sweep fails if any step in the 3.5 ns after a strobe rise exceeds 80 ps |
| operating point | every sweep of a trim after the first takes the first sweep's initial transient solution of the channel's nodes as a nodeset, 17 Newton iterations in place of 872 |

The pacer's truncation error is relative at 1 mA, so its step follows reltol and trtol alone and does not depend on the channel. In a pair of runs at typ beside each other, the chosen deck took 62.6 s against 97.7 s for the gear deck. The testmode bench at typ, with the extracted BQ2 of a later drawing, trimmed in two sweeps and took 158 s of CPU in all.

### 5.5 What remains

The budget of 40 s is about 5,500 iterations at 7 ms each, and the chosen deck needs 8,935 at typ (8,057 with a nodeset). Of these, 872 find the operating point of the first sweep. The transient takes 2.9 iterations for each of its 2,800 attempted points. Each 16 ns slot holds about 73 points from the firing edge to the end of the window, where the slow_cold pick needs steps near 60 ps, about 50 at the sequencer's other three output edges and the negative pulse after FIRE falls, and about 22 in the rest. Device evaluation is 85 % of the CPU. Cutting further needs fewer bridge edges or breakpoints per slot, or cheaper devices, and not a solver setting. The runs at fast_cold, slow_hot and the crossed corners, the design-review sweeps and a whole sign-off were not run with the chosen deck.
