# Pole pair fit behind the cells' excess phase

## 1 Failure

The second-order fit of the first cut (1/H as a quadratic in s up to a given frequency) gave Q 1.17, 1.50 and 2.29 at codes 0, 7 and 15 for BQ2's response at typ, whose phase and peak put Q near 0.85. A cubic fit of 1/H gave 0.77 to 0.51.

## 2 Cause

The response holds the cells' poles, X's pole and a notch near 3 GHz from feedforward through the gate-drain capacitances. A fit without them folds their phase into the pair, and the least squares of 1/H weight the frequencies far above f0 most.

## 3 Fix

measure/biquad.py fits N(s)/D(s) with four poles and one zero by Sanathanan-Koerner iteration on the relative error of H, up to twice the code's target f0, and takes the lowest complex pole as the pair. A pole that the zero cancels, or one beyond twice the band, is a spare degree of freedom and is not judged. On known responses (a pair of Q 0.94 behind three cells at 13 f0, X at 8 f0 and a right-half-plane zero at 6 f0) it returns f0 and Q within 0.5 %. On the simulated responses the fitted pair moves by about 1 % between fits of other orders and bands, which is the accuracy that f0 and Q are quoted to.
