# Replica start-up

## 1 Failure

With VF at 0 V the divider gives no input, both sense nodes sit at 0 V and the amplifier sees no error. The pass gates then came down only on the small imbalance of the output stage, and at typ the rails stayed at 0 V for 0.7 us after EN rose.

The first fix pulled the pass gates down while VF was below about 0.4 V. That drove the stage-1 output 0.25 V below ground through the compensation capacitor, and after release VF waited at 0.38 V for 0.3 us until that node had recharged (slow_hot).

## 2 Fix

While VF is below about 0.4 V and EN is high, a few uA are fed into the positive input of the amplifier, which then slews the pass gates down through its own stages. The source is off when EN is low, so the disabled block still draws only leakage (at most 0.1 uA at the corners run).

## 3 Result

The time for both rails to settle within 1 % is listed below, from the EN edge and from the start of the 1 us supply ramp.

| Corner | From EN | From ramp start |
|---|---|---|
| typ | 0.28 us | 1.05 us |
| slow_cold | 0.35 us | 1.23 us |
| crossing | 0.37 us | 1.45 us |
| fast_cold | 0.19 us | 1.02 us |
| slow_hot | 0.41 us | 1.24 us |

## 4 NMOS input pair

The amplifier was rebuilt with an NMOS input pair for supply rejection (design note on supply rejection of the rail regulators). At a rail of 0 V that pair is off, so a few uA fed into its positive input only lift it by a few mV through the sense resistors and start nothing. The aid now draws a few uA from the diode side of the PMOS mirror instead, while the rail is below about 0.4 V and EN is high. The mirror then lifts the first stage's output, the output stage pulls the pass gates down, and the rail comes up. The VT amplifier carries the same aid on VT.

The startup bench runs the whole channel at code 7, once from a 1 us supply ramp with EN tied to the supply and once from EN with the supply up. The times for VF, VT and the output common mode to stay within 1 % are listed below, from the start of each event.

| Corner | From EN | From ramp start | Last to settle |
|---|---|---|---|
| typ | 0.12 us | 1.05 us | VT after the ramp |
| slow_cold | 0.27 us | 1.48 us | VT after the ramp |
| slow_hot | 0.17 us | 1.23 us | VT after the ramp |
| fast_cold | 0.10 us | 0.94 us | VT after the ramp |

During the ramp both pass gates are pulled low and the rails follow the supply to near its top. VT settles last because its reference is the trip point on VF, which comes down only after VF does. With EN low the block draws 0.03 to 0.11 uA at typ, fast_cold and slow_hot.
