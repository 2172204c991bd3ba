# Slow operating points of the static decks

## 1 Failure

At slow_cold every static deck of the channel found its operating point only by ngspice's transient fallback, after gmin and source stepping failed, and at fast_cold gmin stepping failed before source stepping found it. The bench ran a failing deck a second time to dump the solution and a third time with it as a nodeset. One ac run of the model bench took 3.7 minutes at slow_cold, and the ac deck took 58 s at fast_cold, most of it in these searches.

## 2 Cause

Each deck searched twice, once for its own op and again for the analysis after it, and each search spent most of its time in gmin stepping, which fails at every corner of this channel. A failed search at slow_cold costs about a minute, and its result was thrown away.

## 3 Fix

benches/channel.py finds the operating point first in a run of its own, without gmin stepping, and dumps it. The deck then runs once with the dump as its nodeset, from which each of its analyses converges at once. At slow_cold the fallback still happens, once. The ac bench at fixed codes gave the same figures to every printed digit (typ code 6, slow_cold code 4, fast_cold code 10), in 31, 45 and 24 s against about 33, 220 and 75 s before.
