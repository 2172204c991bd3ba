# Bottom plates of the trim array

## 1 Failure

In the first array, the bottom plate of bit 3 on one side carried 52 fF to nets other than its own top plate. With a bit switched off, its units reach the node in series with that capacitance, so bit 3 alone still added about 34 fF at code 0 and the array's range shrank toward its top.

## 2 Cause

The bottom plate tracks of both sides shared one Metal4 layer at 0.56 um pitch, so tracks of different bits and sides ran 0.3 um apart across the whole array. The plates themselves stood 0.3 um apart.

## 3 Fix

Bit 3 fills the outer rows, so its track runs alone there. The p side's tracks are on Metal4 and the n side's on Metal3, interleaved, so tracks of one layer are two steps apart. The n side's tracks change to Metal4 outside the array, clear of the collectors that they pass. The plates stand 0.7 um apart and the collector lines 1 um apart. In the rebuilt biquad's v1 array the bottom plates of the p side carry 19 fF (bit 3), 19 fF (bit 2), 13 fF (bit 1) and 6 fF (bit 0) to other nets.

An ngspice ac run of each extracted array pair against its schematic (n side held, 100 MHz, typical models) gives the capacitance at the p node below.

| Array | Code | Extracted (fF) | Schematic (fF) |
|---|---|---|---|
| v1 | 0 | 64.1 | 17.7 |
| v1 | 7 | 159.4 | 117.7 |
| v1 | 15 | 265.9 | 232.4 |
| v2 | 0 | 82.8 | 33.1 |
| v2 | 7 | 197.0 | 152.8 |
| v2 | 15 | 325.0 | 290.1 |

About 34 fF of the difference is the top plate wiring, which stays at every code, and about 14 fF more at code 0 is the residue of the switched-off bits. The schematic's fixed parts and node budget must take both into account.
