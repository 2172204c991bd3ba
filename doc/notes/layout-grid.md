# Array units off the drawing grid

## 1 Failure

The first drawing of the rebuilt biquad's arrays gave 828 DRC items: MIM, Metal3 to Metal5 and their vias off the 5 nm grid, and TopVia1 cuts 0.419 um wide.

## 2 Cause

The schematic then gave units of 3.121 and 3.406 um, which are off the grid, and the centres of vias placed at half a unit fell between grid points, so cuts lost a grid step when their edges were rounded one by one.

## 3 Fix

The units are drawn 3.12 and 3.405 um wide, on the grid, as the schematic now gives them too. Every shape is snapped to the grid, and via cuts and stacks are placed on a snapped centre, so their size stays exact.
