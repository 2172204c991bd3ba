# Node wiring on tracks over the rows

## 1 Failure

The rebuilt biquad carried 88 to 105 fF of extracted wiring on each side of x, v1 and v2, and 15 to 25 fF between the sides of each node (the table in the note on wiring on the filter nodes). Because a capacitance between the sides counts twice for the differential signal, v1 carried about 150 fF more than its budget and x about 120 fF more.

## 2 Cause

Both transistor rows faced one routing channel. The channel's tracks ran most of the block's width, because the units of each node were spread along both rows, and every pin sent a Metal3 line of 7 to 22 um across the channel to its track. The lines of the two sides of a node ran side by side at about 1.2 um over that length.

## 3 Fix

The rows stand back to back, their vss rails 1 um apart and joined, and the channel is gone. The units of each node stand together: those of x (g0's and g7's outputs, g2's inputs, GX) at the left, those of v1 (g2's and g4's outputs, g3's inputs, G1, v1's common-mode cell) where g2 ends, and those of v2 (g3's outputs, v2's common-mode cells) at the right. A group split between the rows has its two halves at the same place. Each net runs on a Metal4 track over its own units only, at a fixed height in the cells, and one Metal3 line joins its tracks in the two rows. The tracks of x are next to the pins, so its lines are 1 to 2 um long, and a vss track separates the two sides of x, v1 and v2. The arrays stand above the v1 and v2 units, and each array has a vss column between its sides (see the note on the array's sides).

The table below lists the extracted wiring of the new layout, as the sum of the capacitances on each net in Magic's extraction (`signoff extract layout/extract.toml dg_bq2`, which `make pex` runs). The lumped netlist that sign-off simulates gives the same sums.

| Node | p side (fF) | n side (fF) | Between the sides (fF) |
|---|---|---|---|
| x | 58.3 | 57.1 | 4.2 |
| v1 | 88.1 | 76.6 | 9.0 |
| v2 (out) | 67.2 | 67.3 | 10.0 |
| ref | 52.9 | | |

Most of what is left belongs to the cells. Magic's extraction of one unit transconductor alone, with its pins labelled, gives 1.35 fF on each output and 0.66 fF on each input from the cell's own Metal1, poly and pin landings, without the part to the substrate. The 19 outputs and 10 inputs on each side of x therefore hold at least 32 fF before any line is drawn. The v1 array pair alone gives 35.5 fF on v1p, 29.9 fF on v1n and 3.6 fF between them, and one common-mode cell 0.8 fF between its nodes. Moving the arrays 16 or 29 um to the right changed no node by more than 3 fF, so the track lengths are no longer the main part. A further cut needs changes inside the unit cell and the array pair.

The block is 219.1 um by 84.6 um (18,531 um2, against 19,265 um2 before). The loop bench of BQ2 alone at typ gives 52.8 degrees on the extracted layout against 53.6 on the schematic, both at code 0 through all feedback (`signoff sim signoff/bq2.toml loop --corner typ`, with and without `--schematic`). No other corner and no channel bench was run on this layout.
