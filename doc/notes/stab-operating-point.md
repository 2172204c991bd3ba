# Operating point of the stab bench

## 1 Failure

The stab bench runs 28 ac analyses, and ngspice solves the operating point again before each. From zero the whole channel failed gmin stepping at every corner and took 13 s an operating point at typ by source stepping. With gmin stepping skipped it took 3 s at typ, and at slow_cold source stepping failed and ngspice fell back to a transient operating point.

## 2 Fix

The deck gives a nodeset of 17 nodes of the replica: the rails, the pass gates, the sense and trip nodes, the divider taps and the three internal nodes of each amplifier. A nodeset at the typ values still failed at slow_cold, where VF is 0.12 V higher and the pass gates 0.17 V lower. The values in the deck lie midway between typ and slow_cold, and from them a plain Newton solution converges at all four locked corners in about 0.35 s. A nodeset only starts the solution, so the point found is a true DC solution, and it picks the regulated state over the disabled one. The supply-rejection deck carries the same nodeset.

## 3 Result

A stab run at one corner takes about 27 s of CPU.
