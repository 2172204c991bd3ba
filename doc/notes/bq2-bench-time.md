# BQ2 benches and the operating point

## 1 Failure

One deck of BQ2 between the TIA and BQ1 took 30 s, and every ac run in a deck took as long again. The first loop run gave a loop gain with a phase of 180 degrees at 1 MHz.

## 2 Cause

Newton from zero does not converge on the regulated rails. Gmin stepping then fails after about 15 s and source stepping finds the point in 5 to 8 s, and ngspice does this again before every ac analysis. The loop runs took the deck of the pole pair fit, whose mixer source still carried its 1 A ac drive, so the return voltage was the channel's response to it.

## 3 Fix

Each bench finds the operating point once, at code 7 and without gmin stepping, and gives it as a .nodeset to every later run, where Newton converges at once, also at the other codes. Where the point comes only from the transient fallback (slow_cold) the channel benches' own retry is used. A BQ2 bench run now takes 15 to 25 s at typ. The loop runs take the mixer source without ac drive.
