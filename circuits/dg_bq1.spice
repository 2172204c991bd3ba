* ============================================================================
* dg_bq1.spice       conventional biquad, pole pair of Q 0.60
* ============================================================================
* G = 3 units on about 307 fF per side gives 389 MHz, and gd = 5 units sets
* Q = G/gd = 0.60:
*   C1 dv1/dt = gin vin - gd v1 - gfb v2
*   C2 dv2/dt = g21 v1

.subckt dg_bq1 inp inn outp outn fbp fbn c0 c1 c2 c3 vf vss

* input gin, 3 units, crossed
xgin1 inn inp v1p v1n vf vss dg_gm
xgin2 inn inp v1p v1n vf vss dg_gm
xgin3 inn inp v1p v1n vf vss dg_gm

* integrator g21, 3 units, crossed
xg21a v1n v1p outp outn vf vss dg_gm
xg21b v1n v1p outp outn vf vss dg_gm
xg21c v1n v1p outp outn vf vss dg_gm

* feedback gfb, 3 units
xgfb1 fbp fbn v1p v1n vf vss dg_gm
xgfb2 fbp fbn v1p v1n vf vss dg_gm
xgfb3 fbp fbn v1p v1n vf vss dg_gm

* damping gd, 5 units self-connected
xgd1 v1p v1n v1p v1n vf vss dg_gm
xgd2 v1p v1n v1p v1n vf vss dg_gm
xgd3 v1p v1n v1p v1n vf vss dg_gm
xgd4 v1p v1n v1p v1n vf vss dg_gm
xgd5 v1p v1n v1p v1n vf vss dg_gm

* common mode
xcm1a v1p v1n vf vss dg_cm
xcm1b v1p v1n vf vss dg_cm
xcm2a outp outn vf vss dg_cm
xcm2b outp outn vf vss dg_cm
xcm2c outp outn vf vss dg_cm

* trim arrays
* lsb 13.3 fF (4.33 % of 307 fF). v1 carries the gates of eight units and
* two cells, v2 of six units and three cells, so v2's fixed part is larger
* (about 24 fF against 2 fF) to keep the two nodes equal.
xa1p v1p  vss c0 c1 c2 c3 vss dg_capbank cu=2.95u cf=1.2u
xa1n v1n  vss c0 c1 c2 c3 vss dg_capbank cu=2.95u cf=1.2u
xa2p outp vss c0 c1 c2 c3 vss dg_capbank cu=2.95u cf=4.0u
xa2n outn vss c0 c1 c2 c3 vss dg_capbank cu=2.95u cf=4.0u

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
