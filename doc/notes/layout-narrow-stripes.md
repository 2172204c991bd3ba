# Top plate stripes of small units

## 1 Failure

With units of 2.2 um the arrays gave 24 TM1.a items (TopMetal1 under 1.64 um wide) on the top plate stripes.

## 2 Cause

The stripes took the width of the cmim PCell's own TopMetal1, which is 1.26 um wide on units of 2.2 um and below.

## 3 Fix

Every stripe is drawn at least 1.64 um wide, centred on its column. The stripes of a 2.0 um unit still stand 2.26 um apart.
