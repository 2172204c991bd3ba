# Array switches at half width

## 1 Failure

With the array switches' fingers cut from 1.0 to 0.5 um, DRC reported 32 places of M2.b (Metal2 space 0.21 um), at every switch.

## 2 Cause

The gate bar was moved down with the finger so that it stays 0.18 um beyond the active. The drain strap on Metal2 was still 0.4 um tall around the finger's centre, which left 0.19 um to the gate's Metal2.

## 3 Fix

The gate bar, its contact and its line are placed from SWITCH_W, and the drain strap is 0.3 um tall. DRC is clean and LVS matches, and the planted fault (the drain loop one finger short) is still caught by LVS.

The switches went back to 1 um a unit (design note on BQ2's trim range on the redrawn arrays). The placement from SWITCH_W holds for both widths.
