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
