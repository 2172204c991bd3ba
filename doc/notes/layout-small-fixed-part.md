# Fixed part under the vss line's reach

## 1 Failure

With units of 3.06 and 3.12 um and both fixed parts at 1.14 um, the layout script stopped because the vss line missed the fixed part.

## 2 Cause

The fixed part stands beside the node stack, and its bottom plate was joined to vss only where the side's vss line crosses it. A plate narrower than about 1.4 um ends before that line.

## 3 Fix

A Metal5 strip carries the bottom plate of every fixed part to the vss line. The fixed part stays next to the node stack, so the node's own TopMetal1 joint does not grow with it.
