# Scaling GX with g2

## 1 Failure

g2 was cut from 10 to 8 units and GX's rppd lengthened from 2.1 to 2.625 um, 1.25 times, to keep kb and the DC gain. On the extracted block at typ the DC gain fell from 0.992 to 0.970 (benches/bq2.py, gain at codes 0, 7 and 15).

## 2 Cause

GX is the rppd's body, its contacts and the output conductance of the cells on x. Only the body scales with the length. The contacts (about 17 ohm of the 154 ohm) and the cells' output conductance stayed, so GX fell to 0.82 of its value instead of 0.80 and kb and the DC gain fell with it.

## 3 Fix

The rppd is 2.72 um long, which takes its body 3.6 % further. The DC gain is 0.995 at typ, and the pair is fitted as in the design note on BQ2's trim range on the redrawn arrays.
