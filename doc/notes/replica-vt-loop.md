# Regulation of VT at the TIA's operating point

## 1 Failure

In the first cut the VT pass device shared the gate of the VF pass device. VT then sat 45 to 52 mV below VF, set only by the ratio of the two loads to the two devices, and the TIA's output common mode (0.425 V at typ) was 25 mV below the trip point of the filter's cells (0.45 V). The TIA drives BQ2's input cells directly, so that error reached BQ2's first integrator as a common-mode current.

## 2 Fix

VT has its own loop: a second copy of the error amplifier holds a slice of the TIA on VT at the trip point of a self-connected unit on VF. The slice is one finger of each TIA device, self-connected, so it carries the TIA's current density and its input sits on the TIA's output common mode. The reference is the node that already sets the output common mode of the replica units. The VT pass gate has its own port pair (gt, gtp), where the stab bench breaks the loop.

An inverter's trip point falls as its current density rises, so the TIA (about 0.7 mA a side) needs a higher rail than the units on VF for the same trip point. VT now sits 18 mV above VF at typ instead of 45 mV below, and the TIA draws 1.73 mA at typ. The TIA's current is therefore set by its own width ratio and the filter's trip point, and a change of the TIA's fingers must be carried into the slice.

## 3 Result

The TIA output common mode less the unit's trip point, with the rails at the end of the startup bench's EN run, is listed below with the rails.

| Corner | VF | VT | TIA common mode less trip point |
|---|---|---|---|
| typ | 0.936 V | 0.954 V | -0.09 mV |
| slow_cold | 1.058 V | 1.076 V | -0.06 mV |
| slow_hot | 0.975 V | 0.995 V | -0.32 mV |
| fast_cold | 0.886 V | 0.902 V | +0.03 mV |

Eight mismatch seeds at typ spread that error by about 2 mV (sigma). At the crossing corner (ss, -20 C, 1.14 V, rppd bcs) VT is 1.112 V with 28 mV across its pass device, whose gate is still 0.40 V above vss, so the loop keeps regulating. The replica draws 0.34 mA at typ and 0.39 mA at fast_cold against its budget of 0.5 mA, the slice and the second amplifier included.
