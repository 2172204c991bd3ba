# Supply rejection of the rail regulators

## 1 Failure

A supply-rejection run of the first cut inside the whole channel (benches/psr.sp at typ, code 7) gave VF/VDD a peak of +8.4 dB and VT/VDD a peak of +7.5 dB, both near 18 MHz, the crossover of the regulation loop. Above that frequency the rails carried more ripple than the supply.

## 2 Cause

The error amplifier's output stage was an NMOS from vss with its Miller capacitor back to the first stage. Above the loop's crossover the capacitor makes that device a diode, so the pass gates were held to vss through about 1/gm. The full supply ripple then appeared across the gate and source of each pass device, and its transconductance into the rail load gave the gain.

## 3 Fix

The output stage is now a PMOS from vdd with an NMOS sink, so the same capacitor ties the gates to vdd and the pass devices see almost no ripple between gate and source. The first stage feeds it from a PMOS mirror on vdd, which needs an NMOS input pair. Long NMOS devices in this kit need only 0.20 V of gate drive at 5 uA (0.27 V at ss and -20 C), so the pair works with its inputs at the 0.45 V trip point.

The first attempt kept the PMOS input pair and only turned the output stage over. Its stage-1 output then sat a PMOS gate drive below vdd, 0.3 V above the diode side of the mirror, and one input device had only 0.15 V across it. The systematic offset was 5.4 mV, or about 5 % of gm.

With the NMOS pair the drains of both pair devices follow the PMOS mirror, and the output device is sized so that the stage-1 output sits at the mirror's own voltage. The offsets that resulted from the widths tried are listed below (typ, loop closed in the channel). The pair's output conductance is high in this kit (about 3 uS at 4 uA and L = 2 um), so the first stage has a gain of only about 35 and every 10 mV between the two mirror drains costs 0.3 mV of offset.

| Mirror | Output device | Stage-1 output less mirror | Offset |
|---|---|---|---|
| 16 um / 2 um | 64 um / 0.5 um | -25 mV | -0.74 mV |
| 12 um / 2 um | 96 um / 0.5 um | +22 mV | +0.65 mV |
| 16 um / 2 um | 96 um / 0.5 um | +2 mV | +0.07 mV |

The last row is the design. Its offset, taken at the end of the startup bench's EN run, is +0.09 mV at typ, +0.05 mV at slow_cold, +0.32 mV at slow_hot and -0.04 mV at fast_cold. Eight mismatch seeds at typ spread the sensed difference by about 0.8 mV (sigma), against 1.3 mV for the first cut's amplifier.

The start-up aid had to move with the input pair, which is off at 0 V inputs (design note on replica start-up).

## 4 Result

The peaks of VF/VDD and VT/VDD from 1 kHz to 1 GHz are listed below, from benches/psr.sp with the whole channel at code 7.

| Corner | VF/VDD | VT/VDD |
|---|---|---|
| typ | -8.9 dB at 200 MHz | -6.6 dB at 250 MHz |
| slow_cold | -5.8 dB at 16 MHz | -3.2 dB at 7 MHz |
| slow_hot | -8.4 dB at 160 MHz | -6.2 dB at 220 MHz |
| fast_cold | -8.7 dB at 250 MHz | -6.5 dB at 280 MHz |

The loops keep their margins with the 1.3 pF Miller capacitor of the first cut (design note on replica loop compensation).
