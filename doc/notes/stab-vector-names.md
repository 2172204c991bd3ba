# Vector names in the stab deck

## 1 Failure

The first stab deck named the return side of the VT break gt, after the port. Its runs of that break wrote no file, while ngspice still exited with 0 and printed only a syntax error (PPerror) for the wrdata line.

## 2 Cause

ngspice reads gt in an expression as the operator greater-than, so v(gt) is not a node voltage. Its manual lists lt, ge, le, eq, ne, and, or and not as operators as well.

## 3 Fix

The rail breaks are named gvf and gvt in the deck. The post script fails when any run file is missing, which is how the fault showed.
