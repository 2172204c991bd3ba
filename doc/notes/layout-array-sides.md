# Sides of the array pair

## 1 Failure

With the rows rewired, v1 and v2 still carried 13.9 and 14.9 fF between their sides. An extraction of the v1 array pair alone gave 8.9 fF between its p and n nodes.

## 2 Cause

The top plate stripes of the p and n columns (TopMetal1) stand side by side at the two places where the sides meet, over the full height of the array. The buses below the array add little: moving the n side's bus 2.3 um further from the p side's took off only 0.8 fF.

## 3 Fix

A column of dummy units on vss stands at each place where the sides meet. Its plates are joined on one Metal5 strip, like the side columns, and the stripes of all vss columns join on a TopMetal1 bar above the array. Each bit keeps its centroid at the centre. The array pair alone now has 3.6 fF between its sides and about 2 fF more on each side, and each array is 10 um wider. In the block, v1 carries 9.0 fF and v2 10.0 fF between the sides.
