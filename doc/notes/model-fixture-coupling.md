# Model fixtures' capacitances scattered by 1 %

## 1 Failure

Two runs of the model bench at typ and code 6, one by hand and one through signoff, gave model bandwidths of 264.4 and 265.5 MHz from the same circuits. The capacitances that the fixtures returned moved by about 1 % from one frequency point to the next.

## 2 Cause

The fixtures' ports were coupled through 1 F, which at 10 MHz sets admittances of about 6e7 S beside the cells' 1e-7 S. The ac solution then kept only two or three digits of the port currents' imaginary parts.

## 3 Fix

The ports are coupled through 1 uF, which is still a short at the lowest frequency (0.016 ohm against the nodes' megohms). The capacitances agree to five digits at every point, and the bandwidth at typ and code 6 is 265.2 MHz.
