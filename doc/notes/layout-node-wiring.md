# Wiring on the filter nodes

## 1 Failure

The first assembled block (the first cut of the biquad, every check clean) carried 182 fF of extracted wiring on v1p and 154 fF on outp, 55 fF of it between v1p and v1n and 59 fF between outp and outn. The schematic estimated 5 fF for each node, and a capacitance between the two sides of a node counts twice for the differential signal. The figures were taken from `signoff extract` on a copy of the schematic without its wire loads, which is the only change that the match needs.

## 2 Cause

Runs of the extraction with parts of the block removed showed the causes. The routing channel ran every bus the whole width of the block, with the two sides of each node next to each other at 0.4 um. Every unit brought four Metal3 lines to the channel, 0.52 um apart over 15 to 25 um, and the gate line of one side lay next to the drain line of the other. The decoupling capacitors covered the channel and the row, and the array's top plates met the other side at four column edges.

## 3 Fix

The channel carries each net only as far as its pins reach, and a vss track separates the sides of each node. Nets that never overlap share a track. Both transistor rows face the channel, so their pins are 6 to 7 um from it, and lines leave each unit 1.15 um apart. The upper row is shifted by half a line pitch, so its lines fall between the lower row's. Units whose outputs are tied to their inputs join gate and drain in the cell, and each common-mode cell joins its pins on Metal4 and sends one line per node. The decoupling capacitors stand at the right-hand end, and the array's sides meet at two column edges.

The first cut's wiring fell to 96 fF on v1p and 74 fF on outp. The extracted wiring of the rebuilt biquad, from the same run, is listed below for each side of each node.

| Node | p side (fF) | n side (fF) | Between the sides (fF) |
|---|---|---|---|
| x | 88.5 | 93.7 | 15.0 |
| v1 | 105.2 | 99.9 | 24.9 |
| v2 (out) | 74.8 | 77.0 | 16.8 |
| ref | 71.1 | | |

About 35 fF of v1 and v2 is each array's own top plate wiring, and in the first cut the cells' Metal1 and poly made about a third of the rest, so the node budget of the schematic must take this wiring in before its sizes are final.

With this wiring, the loop bench of BQ2 alone at typ gives 51.1 degrees on the extracted layout against 53.2 on the schematic, both at code 0 through all feedback (`signoff sim` of the drawn block's configuration, with and without `--schematic`). No other corner was run on the layout.
