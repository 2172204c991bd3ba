# Source fingers of the array switches

## 1 Failure

The first array pair failed M1.b at 22 places: every source finger of the switches ended 0.02 um short of the Metal1 bar that ties them to their substrate tap.

## 2 Cause

The fingers were drawn down to the tap's Metal1 edge as the PCell places it, and the bar was drawn 0.02 um higher, so finger and bar did not touch.

## 3 Fix

The fingers run 0.13 um into the bar, and the array pair is clean in the kit's deck.
