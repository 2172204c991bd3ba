# Trim centred at code 3 instead of 7

## 1 Failure

At the typical corner the test-mode trim agrees at code 3 or 4, not at the middle of the array, and the bandwidth at the picked code came out at 213 to 230 MHz in the runs of the ac bench at typ, below the specification's 230 MHz.

## 2 Cause

The fixed capacitance of every filter node (gates of the cells that it drives, the common-mode cells, drains and wiring) is larger than the 0.70 of nominal that the arrays were sized for, so the filter reaches 250 MHz only at a low code. The injector was a scaled copy centred at code 7, so at agreement its pulse was faster than the nominal one and the tester picked a slower filter to make up for it. The TIA's closed loop (700 to 800 MHz with the mixer's 1 pF and the injector's 0.9 pF on its inputs, in ac runs of the channel outside the benches) adds a pole that the target does not have.

## 3 Fix so far

The unit moved from L = 0.25 um to 0.18 um after the corrected headroom sweep, which lowered every node's gate load by about a quarter. BQ2's damping was pre-distorted by one unit. The TIA was widened to a loop gain of 8. The injector's feed rppd now puts its R C at 1 ns at code 3, where the filter is nominal at typ, so injector and filter scale from the same centre.

## 4 Centre moved to code 7

Every array's lsb is now 4.33 % of its node's capacitance at code 7 and its fixed part fills the node to 0.697 of that value, with each node's own gates, drains and wiring measured from the section fits (design note on BQ1's target). The injector's feed rppd puts its R C at 1 ns at code 7. The TIA's pole is no longer an error that the trim absorbs, because the real pole is refitted against it. With the first cut's BQ2 still in place the test-mode trim at typ picked code 5, because that BQ2 sat at Q 0.78.
