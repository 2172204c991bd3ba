# Metal3 lines at the clearance

## 1 Failure

With units of 2.2 um an array's node line was placed 0.495 um from a line of its own net in the upper row, and their landings stood 0.205 um apart (M3.b).

## 2 Cause

The clearance between lines was 0.495 um centre to centre, which is 5 nm short of two landings and the spacing rule. Which way a line exactly at the clearance went was decided by rounding, because the free places were tested before they were snapped.

## 3 Fix

The clearance is 0.5 um, and places are snapped and distances rounded before they are compared. A line that moves onto a close line of its net is joined to it at its pin's end, whichever way it runs.
