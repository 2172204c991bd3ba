# Short lines between two landings

## 1 Failure

The first layout with tracks over the rows failed M3.b twice beside a pin of the rppd pair r1, where the v1p track ran 0.42 um from the pin.

## 2 Cause

A Metal3 line only 0.42 um long joined the pin's 0.38 um landing to the track's via. The line is 0.2 um wide, so a notch of 0.13 um was left between the two landings on each side.

## 3 Fix

A line shorter than 0.75 um is drawn as wide as its landings. Other lines keep 0.6 um from such a line instead of 0.5 um, because the first line that joined v1p's two tracks was placed 0.53 um from it and failed M3.b in turn.
