# Slow operating point at slow_cold

## 1 Failure

At slow_cold every static deck of the channel found its operating point only by ngspice's transient fallback, after gmin and source stepping failed. The bench then ran the deck a second time to dump that solution and a third time with it as a nodeset. One ac run of the model bench took 3.7 minutes, most of it in those searches.

## 2 Cause

The first run searched twice, once for the deck's own op and again for the analysis after it, and each failed search costs about a minute at slow_cold. Its result was thrown away.

## 3 Fix

benches/channel.py finds the operating point first in a run of its own that dumps it. Where that run needed the fallback, the deck runs once with the dump as its nodeset; otherwise it runs unchanged. The model bench's ac at slow_cold and code 4 went from 3.7 to 1.5 minutes with the same bandwidth (265.286 MHz).
