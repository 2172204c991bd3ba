# BQ1 off its target inside the channel

## 1 Failure

Inside the channel at typ and code 3, BQ1 fitted to 515 MHz and Q 0.57 against 389.2 MHz and 0.60, and its Q rose from 0.561 at code 0 to 0.585 at code 15. The channel met its -3 dB point only because the sections' errors cancelled there.

## 2 Cause

The arrays were sized for an assumed node capacitance. The nodes' own gates, drains and wiring differ between V1 (damping units) and V2 (the next stage's gates), so the two nodes neither had the planned total nor scaled alike with the code, which moved C1/C2 and with it Q.

## 3 Fix

Each node's fixed part was taken from the pole-pair fits at codes 0, 7 and 15. For this biquad w0/Q equals gd/C1 and w0 Q equals g21 gfb/(gd C2), so Q/f0 is proportional to C1 and 1/(f0 Q) to C2, each linear in the code, and the ratio of intercept to slope gives the fixed part in units of the array's lsb. The first pass gave 14.5 lsb on V1 and 17.4 lsb on V2 against 16.1. Each array's lsb is now 4.33 % of its own node at code 7 and each fixed part fills its node to 0.697 of that, so C1/C2 holds at every code. The integrators went to 4 units on about 430 fF for noise, gd is 7 self-connected units, and C1 is tilted 6.6 % above C2 to bring the cells' excess phase back to Q 0.60.

Three passes of the section fit (benches/review.py at typ) gave 378.6 MHz and Q 0.578, then 396.1 MHz and 0.609, then 392.2 MHz and 0.595 at code 7, within the 3 % on f0 and 2 % on Q that the trim's peak time needs. The six input units of the real pole on V2 were part of the last pass.

## 4 Trim landing

With Q at 0.607, the channel at typ and code 7 peaked about 19 ps later than the tester's nominal time while its -3 dB point was 253.5 MHz, and the trim picked code 6 (265.7 MHz after the trim, ac bench at typ). A 5 % error in BQ1's Q moves the product of bandwidth and peak time by 4.4 %, more than any other section's error. The fixed parts were moved to 8.32 um on v1 and 4.6 um on v2, which takes C1/C2 down by about 2.3 % at an unchanged product. The section fit at 27 C and 1.20 V then gave 389.3 MHz and Q 0.600 at typ and code 7 (channel at 250.4 MHz, ratios 1.417, 1.992 and 2.594), and Q 0.611 at slow_cold's process and code 5 (0.618 before). The same ac runs after the trim gave 262.1 MHz at typ (code 6) and 260.4 MHz at the slow process (code 4), against 265.7 and 264.6 MHz before, each still a code fast (sign-off run in README section 2.2 for the present figures).
