# Test-mode amplitude at the corners

## 1 Failure

With the testmode bench reading its sweep at each corner's own supply and temperature (the code still picked at 27 C and 1.20 V), the amplitude at the picked code left the 90 to 110 mV window at the slow process when cold and at the fast process when hot. The table below lists the trim and corner sweeps of benches/channel.py (functions trim and corner_sweep, called outside sign-off on the circuits of commit 3d74f7c, 2026-12-21 17:32 to 17:40 UTC). The slow process runs with wcs passives and the fast one with bcs passives, as in the locked corners.

| Process | 27 C, 1.20 V (code) | -20 C, 1.14 V | -20 C, 1.26 V | 85 C, 1.14 V | 85 C, 1.26 V |
|---|---|---|---|---|---|
| ss, wcs | 112.6 (4) | 118.5 | 119.5 | 103.9 | |
| tt | 103.5 (6) | 109.3 | | | 95.9 |
| ff, bcs | 97.2 (10) | | 103.3 | 89.1 | 89.5 |

The supply moves the amplitude by under 1 %. The peak time stays monotonic everywhere, with its smallest step 21.2 ps at the fast process.

## 2 Cause

The amplitude is the test charge through the channel's transimpedance, shaped by a filter whose bandwidth the trim holds. Two parts move it.

The process part comes from the charge. The trim picks the code that puts the filter's R C on target, and a filter node is only partly MIM (about 30 % in the drawn BQ2 and near 60 % in BQ1 at code 7, estimates from the array sizes), so at the picked code the injector's all-MIM copy of the node does not scale as the node does. At the pick the charge is almost the same at the three processes (19.8 lsb at code 4 times 1.1 for wcs MIM, 21.8 lsb at code 6, 25.8 lsb at code 10 times 0.9), while the transimpedance follows the absolute rppd of RF: 60.93, 59.83 and 58.78 dBohm at the three picks (section fits of benches/channel.py at 27 C and 1.20 V).

The temperature part comes from the gain ratios. At a held code the section fits at tt and code 6 give the figures below (same function, run by hand at each condition).

| Section | -20 C, 1.14 V | 27 C, 1.20 V | 85 C, 1.26 V |
|---|---|---|---|
| TIA (ohm) | 767.7 | 764.5 | 761.8 |
| BQ2 gain | 1.0098 | 0.9937 | 0.9740 |
| BQ1 gain | 0.9728 | 0.9563 | 0.9349 |
| real-pole gain | 1.3833 | 1.3691 | 1.3486 |
| f3 (MHz) | 266.8 | 262.3 | 255.4 |

Each filter section loses about 2 % from 27 to 85 C, because the cells' output conductance rises with the current that the replica must give them for the same gm. The common-mode cells cancel only part of it. A copy of BQ1 and the real pole with the cross-coupled inverters widened from 1.12 to 1.25 times (a test of the cause, not kept) raised BQ1's gain to 1.109 but left its drift at +1.8 % and -2.4 %, so more cancellation moves the gain and not its temperature behaviour.

## 3 Attempts

Each attempt splits the injector's fixed part between a charge array on the TIA input and a MIM shunt from the feed node to vss, with the lsb and the feed rppd scaled so that the feed node holds the same multiple of the filter node at every code. The shunt takes the rest of the 15.8 lsb, and the plate switches and VINJ's decoupling grow with the charge. The feed's R C, the peak times and the picks then stay as they were, while the charge at the pick falls faster with the code. The mismatch column is the testmode bench at typ with seeds 1 to 8, which on the built circuits gives the same 89.3 and 110.1 mV as signoff's eight samples. A changed netlist draws each seed anew, so the ranges compare as spreads, not seed by seed.

| Attempt | Charge array | 27 C, 1.20 V (ff, tt, ss) | Corners | Mismatch at typ |
|---|---|---|---|---|
| as built | 15.8 lsb fixed, 36.1 fF lsb, no shunt | 97.2, 103.5, 112.6 | 89.1 to 119.5 | 89.3 to 110.1 |
| 1 | 8.0 lsb fixed, 54.6 fF lsb | 102.7, 101.1, 104.1 | 93.7 to 110.5 | not run |
| 2 | 7.5 lsb fixed, 55.7 fF lsb | 101.9, 99.5, 101.8 | 92.2 to 108.3 | 79.2 to 101.2 |
| 3 | 12.0 lsb fixed, 44.1 fF lsb | 101.2, 104.6, 111.5 | 92.8 to 118.3 | 86.1 to 106.6 |

The corners are the eight conditions of section 1 and the three trims. Attempt 1 missed at the slow process at -20 C and 1.26 V. Attempt 2 held every corner, but its mismatch sample that picks code 4 fell to 79.2 mV, so the spread over mismatch, already outside the window, grew from 10.7 % to 20.8 % below the nominal. Attempt 3 was chosen on the runs before it as the split that keeps the mismatch spread near its old value. It kept little of the corners' gain (118.3 mV at the slow process when cold), and its sample at code 4 still fell to 86.1 mV. Every attempt was left out, and the injector is as built.

## 4 Analysis

A mismatch sample at typ picks codes 4 to 7, because its gain-ratio mismatch moves its pulse shape. The charge follows the pick, so a charge that falls with the pick fast enough to hold the process corners widens the spread over mismatch by the same mechanism. With the as-built spread, no split of the fixed part holds the corners while the mismatch spread stays within a tenth of its present worst deviation: the best leaves 118.1 mV at the slow process at -20 C, by the per-code sensitivity that the three attempts measured, which predicted their own figures within 0.6 %. Temperature and supply alone span -8.3 to +6.3 % about 27 C.

The fix is at the nodes. A test charge follows the filter node only where both have the same composition, and the charge must stay on MIM (a MOS capacitance in the charge path swings through its threshold), so every filter node needs a larger MIM share. The gain ratios must also hold over temperature, which the cells' output conductance does not allow today. Both change every section, the drawn BQ2 among them, and stand as the next steps in signoff/pending.
