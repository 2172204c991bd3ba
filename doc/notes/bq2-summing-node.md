# BQ2's summing node and its pole

## 1 Failure

The plan sized the summing node X from g2's gates alone, with GX about twice g2. With g2 equal to g4, a DC gain of 1 and kb = 0.5 need g0 = 1.5 GX and g7 = 0.5 GX, so the input and outer feedback cells grow with GX. A unit carries 10.9 fF at its input but 5.9 fF at each output (both at typ, from a one-unit ac run on the replica's rail), so the drains of g0 and g7 alone hold X's pole near 3.4 GHz, below the 4.3 GHz (8 f0) that the plan asks for, however large GX is made.

## 2 Fix

g2 is 2.5 times g4 (10 units against 4), so X carries 0.4 of V2 and g0 and g7 are 2.5 times smaller for the same GX. The node then holds 110 fF of g2's gates, 120 fF of drains and 5 fF of route, 238 fF in the probe run at typ, and GX of 6.7 mS (an rppd of 154 ohm a side to the trip-point reference, with the cells' output conductance) puts its pole at 4.5 GHz, 8.4 f0. A ratio of 3 needed one unit more in total but added 13 fF of drains to V1, whose array had no room for them.

With 14 input units the section's DC gain was 0.984, because V2 keeps a loss of 27 uS that the integrator does not cancel, and GX could not fall for it without taking X's pole below 8 f0. g0 went to 15 units with kb = 0.37, and the gain is 0.993 at typ.

The reference first held four self-connected units. Its impedance then left g7's common-mode gain into X at 0.57, and eight units bring it to 0.43.
