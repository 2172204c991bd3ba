# BQ2's integrating nodes over their fixed-part budget

## 1 Failure

The first full pass (C1 equal to C2, five common-mode cells on V2, arrays of the common 0.697 to 1.346 range) fitted to 498 MHz and Q 0.83 at code 7, typ, and f0 moved only 1.355 times from code 7 to code 0 against 1.435. A probe run that drives one node with the others held at ac ground gave V2 283 fF of gates, drains, cells and wire before any array, against 0.697 of the node that the array leaves for them.

## 2 Cause

V2 carries the gates of g4, g7 and BQ1's four input units, g3's drains, the common-mode cells and 18 fF of wire. A common-mode cell gives 0.37 mS of common-mode conductance for 20 fF of differential load, so holding g3's common-mode gain at 0.5 costs about 29 % of a node whose cells already fill most of the rest. The cells' excess phase also pulls f0 down more at high f0, which compresses the range that the array gives.

## 3 Fix

C2 is made larger than C1 (405 fF against 272 fF at code 7), which moves capacitance to the node that has the most fixed load while keeping sqrt(C1 C2) and, with G1 lowered in proportion, the same Q. V2 holds four common-mode cells, so g3's common-mode gain is 0.66. G1 is split into two rppd halves whose centre tap sits on the trip-point reference of X, which gives V1 1.4 mS of common-mode conductance with no gate load, and one cell there leaves g4's common-mode gain at 0.72. Both gains are above the 0.5 of the plan. The two arrays are tilted for the Q over the codes (design note on BQ2's Q over the codes) and span 0.667 to 1.381 of sqrt(C1 C2) at code 7, which brings f0 back onto the common code scaling at typ. Probe runs at typ then gave V1 172, 272 and 387 fF and V2 284, 405 and 543 fF at codes 0, 7 and 15.
