# Trim array drawn in blocks

## 1 Failure

The drawn biquad met its targets at code 7, but its f0 moved only from 636 to 455 MHz over the codes at typ (benches/bq2.py, targets 774 to 401 MHz), a worst f0 error of 17.8 % at code 0. Each off bit's bottom plate carried 5 to 25 fF to nets other than its own units, and the v1 array pair alone put 30 to 36 fF on each side of its node.

## 2 Cause

Every unit had its own plate, 0.7 um from plates of other bits and of vss. The bottom plate tracks ran on Metal4 and Metal3 under whole rows of plates, where they couple about three times as strongly to Metal5 as Metal2 does. The dummies above and below the array were on the node, and the p side's Metal5 bus and the n side's TopMetal1 bus ran along the whole pair below it. With a bit switched off, its units reach the node in series with everything on its bottom plate, so code 0 kept most of that capacitance.

## 3 Fix

The p side stands on the left and the n side on the right, in mirror image, with a column of dummies on vss between them. Units of one bit that stand side by side share one Metal5 plate, and each block leaves on Metal2 toward the outer edge, under the ring of dummies, to a collector next to its switch. Bits 1 to 3 keep their centroid at the centre of their side, and the unit of bit 0 stands at the outer edge. Only the dummy row below the units is on the node, and the column stripes join on a TopMetal1 bus over it. The other dummies are on vss. The fixed part stands below the outer column with its plate on the ring. The switches, the vss line and the code lines stand close to the ring. A fixed part of 1.14 um fails MIM.f (1.2996 um2 against 1.30 um2), so the fixed parts stay at 1.145 um.

The table below lists the capacitance on each net as the sum of the capacitors on it in the lumped netlist that `make pex` writes (build/pex/dg_bq2.spice). A bottom plate is given as its total, then the parts to vss and other nets, to the other bits and to its own node. The part to the node is in parallel with the bit's units.

| Net | Before (fF) | After (fF) |
|---|---|---|
| v1p, to vss | 63.0 | 48.9 |
| v1n, to vss | 47.6 | 41.9 |
| outp, to vss | 41.9 | 31.0 |
| outn, to vss | 38.4 | 31.9 |
| v1p to v1n | 8.0 | 5.2 |
| outp to outn | 9.3 | 5.9 |
| bit 0 of v1p | 5.3 (1.7, 3.1, 0.4) | 3.5 (1.5, 1.6, 0.4) |
| bit 1 of v1p | 14.7 (3.6, 9.6, 1.5) | 7.6 (2.9, 3.9, 0.9) |
| bit 2 of v1p | 21.2 (6.7, 12.4, 2.1) | 10.5 (3.6, 4.9, 1.9) |
| bit 3 of v1p | 25.3 (12.6, 6.9, 5.9) | 14.6 (7.1, 3.0, 4.5) |

The n side of v1 and both sides of v2 now carry the same bottom plates within 0.2 fF. The array pair alone, extracted with `signoff extract` against a schematic of two dg_capbank cells, puts 7.5 fF from each node to vss and nothing between the sides.

The units are 2.9 um on v1 and 3.0 um on v2, which puts code 7 on target. `benches/bq2.py --corner typ` on the new extraction gives the results below.

| Code | f0 (MHz) | Target (MHz) | Error (%) | Q |
|---|---|---|---|---|
| 0 | 710.6 | 774.2 | -8.2 | 0.915 |
| 7 | 540.0 | 539.5 | +0.1 | 0.919 |
| 15 | 423.4 | 400.7 | +5.7 | 0.943 |

The loop bench of BQ2 alone gives 53.7 degrees at typ (`signoff sim signoff/bq2.toml loop --corner typ`), and `signoff run signoff/bq2.toml --only lock,drc,lvs,pex,faults` passes. The block is 17,817 um2, against 16,889 um2 before. The array script was also checked with DRC and LVS at units of 2.0 and 3.6 um with fixed parts of 1.145 and 4.0 um.

## 4 Attempts

The table below lists the attempts, each at typ with code 7 on target. The bottom plates are those of v1p to vss and other nets, from the lumped netlist of each attempt. The first attempt was run with fixed parts of 1.14 um, before MIM.f showed them too small.

| Attempt | Bottom plates to vss, bits 0 to 3 (fF) | f0 at codes 0, 7, 15 (MHz) |
|---|---|---|
| blocks, switches 4 um beyond the ring | 2.0, 3.1, 3.9, 7.2 | 708.8, 540.7, 423.5 |
| switches and collectors closer to the ring | 1.5, 2.9, 3.6, 7.1 | 710.6, 540.0, 423.4 |
| as the second, plates 1.0 um apart | 1.5, 2.7, 3.6, 7.2 | 710.4, 539.4, 423.2 |

Plates 2.5 um apart changed no bottom plate's capacitance to vss by more than 0.5 fF, because the wider gap adds plate area to each block while it takes coupling away. Narrow straps between the units of a block, instead of shared plates, changed it by 0.1 fF. Joining the outer ring column to bit 3's plate removes bit 3's exits and collector, but on the pair alone its capacitance to vss stayed at 7.1 fF, because the column's own plate adds what the wiring gives back, so it was not kept. Moving the arrays by up to 21 um or the node exit by one column changed no node by more than 3 fF. A copy of the first attempt's extraction with every bottom plate's capacitance to vss and other nets removed gave 747 MHz at code 0 before re-sizing, so the array alone cannot bring code 0 within 3 %. The rest is the cells' own capacitance and the rows' wiring on v1 and v2, which is not touched here.
