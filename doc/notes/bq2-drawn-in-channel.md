# The drawn BQ2 inside the channel

## 1 Failure

BQ2 was sized on its schematic with 5 to 8 fF of estimated wiring a node and met its targets there (536.7 MHz and Q 0.918 at code 7, typ). With its extracted layout in the channel, the trim no longer lands: in the sign-off run of section 2.2 of the README the bandwidth after the trim came out at 266.6 MHz at typ, 290.1 MHz at slow_cold and 274.2 MHz at slow_hot, and the pulse's shape error rose at the slow corners.

## 2 Cause

The units' own capacitance fills most of V1 and V2 (about 154 and 252 fF a side), and the drawn block adds its wiring and, for every switched-off bit, the bottom plate's capacitance in series with its units (design note on BQ2's trim range on the layout). The arrays could then only be a small share of each node, so BQ2 moves from 636 to 455 MHz over the codes on the extracted layout (benches/bq2.py at typ in the sign-off of the clean-clone CI run, commit 4bd3b66) where the other sections move by 1.93 to 1. The slow corners pick low codes, where BQ2 stays slow against the other sections (511 MHz against 577 MHz in a section fit at slow_cold, code 3, with Q 1.01), and the pulse peaks late. The tester then picks a faster code for the whole filter, and the other sections land too fast.

## 3 Attempts

The table below lists the three attempts with the runs that gave their figures, each with the extracted layout of the time in the channel.

| Attempt | BQ2 at codes 0, 7, 15 (typ) | Channel |
|---|---|---|
| schematic sizes on the first drawing (two rows, one shared channel) | 548, 431, 342 MHz, Q 0.97 to 1.01 | trim at typ picked code 5, pulse shape error 3.18 % at typ |
| the same sizes on the compact drawing (rows back to back, each node's units grouped) | 594, 456, 360 MHz | not run |
| arrays re-centred for code 7 on the compact drawing (units 2.5 and 2.6 um, fixed parts 1.145 um, G1 7.47 um) | 623, 533, 451 MHz, Q 0.92 to 0.94, on a copy of the compact drawing's extraction with the array sizes edited in; 636, 542, 455 MHz on the redrawn block in sign-off | shape error 1.82 % at fast_cold (code 10) and 4.12 % at slow_cold (code 3), from pulse bench runs outside sign-off; the sign-off run's figures are in signoff/pending |

The third is in the design. Its locked row of the drawn block alone is met (50.8 to 54.0 degrees), but the channel's bandwidth at the slow corners, the shape and BQ2's f0 rows are not.

## 4 Next step

BQ2 must be re-sized at a higher impedance level, so that the units and the drawn wiring stay within 0.697 of each node at code 7, and then redrawn, and the same rail effect that sets its HD3 (design note on HD3 of the closed-loop biquad) can be taken out in the same pass by loading X with units. The array layout's bottom-plate tracks are the largest single part of the added capacitance and come first.

## 5 Outcome

The arrays were redrawn in blocks with short bottom plates, and BQ2 was then re-sized with g2 of 8 units and GX scaled with it (design notes on the trim array drawn in blocks and on BQ2's trim range on the redrawn arrays). On that block the sign-off of commit 49a1318 met the bandwidth (252.2 to 265.3 MHz), the shape error (0.72 to 2.07 %) and f-12/f3 at every corner, and BQ2's f0 within 5 % at every corner but fast_cold (9.3 % at code 0). The landing at 27 C and 1.20 V is still one code fast at typ and for the slow process, for the reason given in the design note on BQ1 off its target, section 4.
