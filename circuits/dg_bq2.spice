* ============================================================================
* dg_bq2.spice       closed-loop biquad, pole pair of Q 0.94
* ============================================================================
* Nodes v1 (first integrator) and v2 = out (second integrator), each about
* 296 fF per side at the nominal code, so G = 4 units gives 538 MHz:
*   C1 dv1/dt = gin vin - gd v1 - (gfi + gfo) v2
*   C2 dv2/dt = g21 v1
* The inner loop (v1 -> v2 -> gfi -> v1) is damped by gd and closed again by
* the outer loop gfo from the output. Signs come from crossed wires: gin and
* g21 are crossed, the feedback and damping cells are not.

.subckt dg_bq2 inp inn outp outn f4p f4n f7p f7n c0 c1 c2 c3 vf vss

* input gin, 4 units, crossed
xgin1 inn inp v1p v1n vf vss dg_gm
xgin2 inn inp v1p v1n vf vss dg_gm
xgin3 inn inp v1p v1n vf vss dg_gm
xgin4 inn inp v1p v1n vf vss dg_gm

* integrator g21, 4 units, crossed
xg21a v1n v1p outp outn vf vss dg_gm
xg21b v1n v1p outp outn vf vss dg_gm
xg21c v1n v1p outp outn vf vss dg_gm
xg21d v1n v1p outp outn vf vss dg_gm

* inner feedback gfi, 2 units
xgfi1 f4p f4n v1p v1n vf vss dg_gm
xgfi2 f4p f4n v1p v1n vf vss dg_gm

* outer feedback gfo, 2 units
xgfo1 f7p f7n v1p v1n vf vss dg_gm
xgfo2 f7p f7n v1p v1n vf vss dg_gm

* damping gd, 5 units self-connected
* G/gd = 0.80 ideal: with four units at L = 0.25 um excess phase lifted Q
* from 1.00 to 1.13, so the damping was pre-distorted by one unit. With
* the unit at L = 0.18 um the pair now fits to Q 0.80, which stays open.
xgd1 v1p v1n v1p v1n vf vss dg_gm
xgd2 v1p v1n v1p v1n vf vss dg_gm
xgd3 v1p v1n v1p v1n vf vss dg_gm
xgd4 v1p v1n v1p v1n vf vss dg_gm
xgd5 v1p v1n v1p v1n vf vss dg_gm

* common mode
* v1 already has gd's common-mode conductance, so two cells hold it
xcm1a v1p v1n vf vss dg_cm
xcm1b v1p v1n vf vss dg_cm
xcm2a outp outn vf vss dg_cm
xcm2b outp outn vf vss dg_cm
xcm2c outp outn vf vss dg_cm
xcm2d outp outn vf vss dg_cm

* trim arrays
* lsb 12.8 fF (4.33 % of 296 fF); fixed part makes 0.70 of nominal at code 0
xa1p v1p  vss c0 c1 c2 c3 vss dg_capbank cu=2.9u cf=1.2u
xa1n v1n  vss c0 c1 c2 c3 vss dg_capbank cu=2.9u cf=1.2u
xa2p outp vss c0 c1 c2 c3 vss dg_capbank cu=2.9u cf=1.2u
xa2n outn vss c0 c1 c2 c3 vss dg_capbank cu=2.9u cf=1.2u

* rail decoupling
xdf1 vf vss cap_cmim w=26u l=26u
xdf2 vf vss cap_cmim w=26u l=26u

* wire loads
cwv1p v1p  vss 5f
cwv1n v1n  vss 5f
cwv2p outp vss 5f
cwv2n outn vss 5f
.ends dg_bq2
