# Upper row's rail left open

## 1 Failure

After the upper row's groups were reordered, LVS found the vf rail of the upper row on a net of its own, apart from the vf port.

## 2 Cause

A decoupling capacitor was tied to a row's vf rail only if its centre lay within 14 um of the rail. The new channel was one track shorter, so the upper capacitor fell 14.1 um from its rail and lost its tie.

## 3 Fix

Each vf capacitor now ties to its nearest rail whatever the distance, and the vf capacitors join on a TopMetal1 spine, so both rows' rails meet at the port.
