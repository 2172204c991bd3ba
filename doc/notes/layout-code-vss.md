# vss track of the code channel

## 1 Failure

The first layout with tracks over the rows failed M4.b at the decoupling column: the vss track of the arrays' code channel passed 0.06 um from the Metal4 landing of a vf capacitor's tie.

## 2 Cause

Every vss track ran to the right end, where Via4 cuts tie it to the decoupling capacitors' vss plate. With the channel between the rows gone, the code channel came down to the height of the middle capacitor's tie.

## 3 Fix

Only the rows' vss tracks reach the decoupling plate. The code channel's vss track ends at the arrays and joins the upper row's vss track on a Metal3 line beyond the rows' right end.
