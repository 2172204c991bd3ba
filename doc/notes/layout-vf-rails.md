# Rows' vf rails apart

## 1 Failure

After the rows were put back to back, LVS found the upper row's vf rail and wells on a net of their own.

## 2 Cause

The rows' vf rails met only through the decoupling capacitors. The ref capacitor had moved to the bottom of the column, next to the lower row's ref track, so both vf capacitors tied to the upper row's rail and none to the lower row's, where the vf port is.

## 3 Fix

The two vf rails join on a Metal3 line beyond the rows' right end.
