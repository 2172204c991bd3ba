# Replica loop compensation

## 1 Failure

With 1 pF of Miller capacitance and 40 uA in the output stage, the regulation loop had 50.9 degrees of phase margin at fast_cold (13.3 MHz crossover) and 58.6 degrees at typ. The second pole is the output stage driving the 880 um of pass gates, estimated at about 3 pF with their overlap.

## 2 Fix

The options were run at fast_cold and slow_hot and are listed below.

| Change | Margin, fast_cold | Margin, slow_hot | Ramp settling, slow_hot |
|---|---|---|---|
| 2 pF | 70.1 deg | 80.8 deg | 1.50 us |
| 80 uA in the output stage | 60.2 deg | 77.5 deg | 1.23 us |
| 1.3 pF and 80 uA | 68.1 deg | 80.9 deg | 1.31 us |

The larger capacitor alone slows the slew from the tail current, and the supply ramp then overshoots VF by 13 % and settles late. The last row was kept. With the later sense network the margin is 61.8 degrees at fast_cold and at least 67.8 degrees elsewhere.

The VT pass device later grew from 240 to 800 um for the 1.3 mA TIA, which adds gate capacitance to the output stage. With the channel's loads in the replica check (37 units and 12 cells on VF, 690 ohm on VT) the margin is 55.9 degrees at fast_cold, 62.2 at typ and 70.3 at slow_cold and slow_hot.

## 3 PMOS output stage

The amplifier that replaced this one for supply rejection keeps the 1.3 pF Miller capacitor with its 1.9 kohm zero resistor and 80 uA in the output stage. Each rail now has its own amplifier. The stab bench breaks each loop at its amplifier output by double injection, with the whole channel as the load, and gives the margins below (worst of codes 0 and 15, which do not reach the rails).

| Corner | VF loop | VT loop |
|---|---|---|
| typ | 73.0 deg | 69.6 deg |
| slow_cold | 79.0 deg | 81.5 deg |
| slow_hot | 78.4 deg | 75.4 deg |
| fast_cold | 68.2 deg | 64.6 deg |

At typ the VF loop has a DC gain of 60 dB and crosses unity near 8 MHz, the VT loop 62 dB and 11 MHz.
