# Gate contact of the row's inverters

## 1 Failure

The kit's DRC deck flagged Cnt.d twice on the first unit transconductor: the gate contact between the NMOS and the PMOS had 0.06 um of poly beyond it on the outer side.

## 2 Cause

The poly landing was drawn from the contact's edge less 0.06 um, where the rule asks for 0.07 um.

## 3 Fix

The landing starts 0.08 um beyond the contact, and the unit and the common-mode cell are clean in the kit's deck.
