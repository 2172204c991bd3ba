# Fixed part of the array

## 1 Failure

The rebuilt v2 array's fixed part is 3.7 um, larger than its 3.405 um unit, so it no longer fits a unit's place in the array. Once moved beside the array, its TopMetal1 joint failed TM1.a: the PCell's own TopMetal1 on the 1.93 um fixed part of v1 is only 1.26 um wide, and the strip that joined it to the bus kept that width.

## 2 Cause

The fixed part had stood in the array's grid in the first cut, where a unit's stripe covered its narrow TopMetal1.

## 3 Fix

The fixed parts stand below the array beside the node stacks, with their bottom plates on the side's vss line, and the grid place they left holds a dummy shorted to its column. Each joint to the node is a 1.64 um square of TopMetal1 over the fixed part.
