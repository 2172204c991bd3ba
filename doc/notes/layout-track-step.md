# Bottom plate tracks of small units

## 1 Failure

With units of 2.2 um the arrays gave M4.b items between the bottom plate tracks of one row, and M3.b items on the bit collectors.

## 2 Cause

The six tracks of a row were spread over the unit alone, 0.52 um apart for a 2.2 um unit, so an n track's Metal4 landing stood 0.20 um from the next p track. On the collectors, a track's via landing and its switch's drain via were wider than the 0.26 um line between them and left a notch where they came close.

## 3 Fix

The tracks are spread over the whole bottom plate, short of its edge by half a landing and 0.05 um, which gives 0.55 um for a 2.0 um unit. The collector lines are 0.3 um wide, as wide as their via landings.
