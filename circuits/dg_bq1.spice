* ============================================================================
* dg_bq1.spice       conventional biquad, pole pair of Q 0.60
* ============================================================================
*   C1 dv1/dt = gin vin - gd v1 - gfb v2
*   C2 dv2/dt = g21 v1
* G = 4 units gives 389 MHz on about 430 fF per side at code 7. Q is
* G/gd sqrt(C1/C2): gd = 6 units, the cells' output conductance and C1
* about 8 % over C2 make 0.60 with the cells' excess phase, set by the
* pair's magnitude fit inside the channel (389.3 MHz, Q 0.600 at typ).

.subckt dg_bq1 inp inn outp outn fbp fbn c0 c1 c2 c3 vf vss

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

* feedback gfb, 4 units
xgfb1 fbp fbn v1p v1n vf vss dg_gm
xgfb2 fbp fbn v1p v1n vf vss dg_gm
xgfb3 fbp fbn v1p v1n vf vss dg_gm
xgfb4 fbp fbn v1p v1n vf vss dg_gm

* damping gd, 6 units self-connected
xgd1 v1p v1n v1p v1n vf vss dg_gm
xgd2 v1p v1n v1p v1n vf vss dg_gm
xgd3 v1p v1n v1p v1n vf vss dg_gm
xgd4 v1p v1n v1p v1n vf vss dg_gm
xgd5 v1p v1n v1p v1n vf vss dg_gm
xgd6 v1p v1n v1p v1n vf vss dg_gm

* common mode
* v1 already has gd's common-mode conductance, so two cells hold it; v2
* has only the cells, four of them keep g21's common-mode gain near 0.6
xcm1a v1p v1n vf vss dg_cm
xcm1b v1p v1n vf vss dg_cm
xcm2a outp outn vf vss dg_cm
xcm2b outp outn vf vss dg_cm
xcm2c outp outn vf vss dg_cm
xcm2d outp outn vf vss dg_cm

* trim arrays
* each lsb is 4.33 % of its node at code 7, and each fixed part tops the
* node's own gates, drains and wire up to 0.697 of it, so C1/C2 holds at
* every code
xa1p v1p  vss c0 c1 c2 c3 vss dg_capbank cu=3.71u cf=8.32u
xa1n v1n  vss c0 c1 c2 c3 vss dg_capbank cu=3.71u cf=8.32u
xa2p outp vss c0 c1 c2 c3 vss dg_capbank cu=3.533u cf=4.6u
xa2n outn vss c0 c1 c2 c3 vss dg_capbank cu=3.533u cf=4.6u

* rail decoupling
xdf1 vf vss cap_cmim w=26u l=26u
xdf2 vf vss cap_cmim w=26u l=26u

* wire loads
* 5 fF of route and 3 fF of array top plate a node
cwv1p v1p  vss 8f
cwv1n v1n  vss 8f
cwv2p outp vss 8f
cwv2n outn vss 8f
.ends dg_bq1
