# Model of the drawn BQ2 too slow

## 1 Failure

The first model of the channel put BQ2 at 491 MHz and Q 0.99 inside the channel at typ and code 6, against 537 MHz and Q 0.956 on the transistors with BQ2's extracted layout. The other sections agreed within 1.2 %.

## 2 Cause

Every unit and common-mode cell of the model came from the schematic cells, whose MOS devices carry the kit's pre-layout estimate of overlap and fringe capacitance (pre_layout=1). The extraction gives BQ2's devices with pre_layout=0 and puts the wiring into its own capacitors, which the model adds on top. BQ2's cells were therefore counted with both the estimate and the extracted wiring. The drawn unit has 8.2 fF at its input against 11.0 fF, 4.9 fF at its output against 5.8 fF, and its excess-phase pole at 27.8 GHz against 20.5 GHz.

## 3 Fix

The model bench measures a copy of the unit, the common-mode cell and the array with pre_layout=0 beside the schematic ones, and the model takes BQ2's cells from the copies. BQ2 then fitted to 557 MHz and Q 0.969 (+3.7 % in f0) in the sign-off run's parameters at typ and code 6, and the channel's bandwidth came within 1.1 % of the transistors'. The rest of BQ2's error was not traced. The cells' inner nets hold about 0.5 fF each on the extracted layout, which is too little to account for it.
