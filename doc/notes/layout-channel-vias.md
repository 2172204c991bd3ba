# Lines of one net landing side by side

## 1 Failure

The first assembled block failed V3.a, V3.b, M3.b and V2.a at the routing channel: two Metal3 lines of one net had come within 0.05 to 0.4 um of each other, and their vias overlapped without coinciding.

## 2 Cause

The script's line check raised an error only for lines of different nets. An array's output and a common-mode cell's pin on the same node, a supply drop and an array's vss line, and a decoupling tie and a rail drop each fell next to one another.

## 3 Fix

A line that comes within 0.5 um of a line of its own net now moves onto it, so that their vias coincide. A supply drop, which may go anywhere on the row's cell boundaries, is left out where it would move. An array's node line, which jogs on Metal2 to a free place above the upper row, must keep 0.5 um from every line, its own net's included, and jogs by 0.6 um or not at all, because shorter jogs gave overlapping Via2 cuts and Metal2 below its area rule.
