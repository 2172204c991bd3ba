* ============================================================================
* dg_bq2.spice       closed-loop biquad, pole pair of Q 0.94
* ============================================================================
*   CX dvx/dt = g0 vin - GX vx - g7 v2
*   C1 dv1/dt = g2 vx  - G1 v1 - g4 v2
*   C2 dv2/dt = g3 v1
* The inner loop v1 -> v2 -> g4 has wA = 4 units over sqrt(C1 C2); the outer
* loop through g7, x and g2 has kb = g2 g7/(GX g4) = 0.37 and lifts the pair
* to wA sqrt(1 + kb). The arrays put the pair at code 7 on target with the
* drawn layout's wiring (538 MHz and Q 0.94 at typ on the extracted block).
* g0/g7 = 15/4 and kb set the DC gain to 1. g4 and g7 take their inputs from f4 and
* f7, which the level above joins to v2.

.subckt dg_bq2 inp inn outp outn f4p f4n f7p f7n c0 c1 c2 c3 vf vss

* ----------------------------------------------------------------------------
* Summing node x
* ----------------------------------------------------------------------------
* x is budgeted first: g2's gates (88 fF), the drains of g0 and g7
* (120 fF) and the route make CX 216 fF. GX of 5.4 mS puts its pole at
* 4.0 GHz (7.4 f0), and g0 follows from GX for a DC gain of 1. x carries
* 0.5 of v2. The drawn x adds about 55 fF a side of wiring, which puts the
* pole near 5.8 f0; G1 takes the Q that this adds back.

* input g0, 15 units, crossed
xg0a  inn inp xp xn vf vss dg_gm
xg0b  inn inp xp xn vf vss dg_gm
xg0c  inn inp xp xn vf vss dg_gm
xg0d  inn inp xp xn vf vss dg_gm
xg0e  inn inp xp xn vf vss dg_gm
xg0f  inn inp xp xn vf vss dg_gm
xg0g  inn inp xp xn vf vss dg_gm
xg0h  inn inp xp xn vf vss dg_gm
xg0i  inn inp xp xn vf vss dg_gm
xg0j  inn inp xp xn vf vss dg_gm
xg0k  inn inp xp xn vf vss dg_gm
xg0l  inn inp xp xn vf vss dg_gm
xg0m  inn inp xp xn vf vss dg_gm
xg0n  inn inp xp xn vf vss dg_gm
xg0o  inn inp xp xn vf vss dg_gm

* outer feedback g7, 4 units
xg7a  f7p f7n xp xn vf vss dg_gm
xg7b  f7p f7n xp xn vf vss dg_gm
xg7c  f7p f7n xp xn vf vss dg_gm
xg7d  f7p f7n xp xn vf vss dg_gm

* load GX, 194 ohm a side to the reference
* 5.2 mS, with the cells' output conductance 5.4 mS (21.5 units), so g7/GX
* is 0.19. The contacts (17 ohm) do not scale with the length, so it is
* 2.72 um rather than 1.25 times the 2.1 um that ten units of g2 needed.
xrxp  xp ref vss rppd w=4u l=2.72u
xrxn  xn ref vss rppd w=4u l=2.72u

* ----------------------------------------------------------------------------
* First integrator v1
* ----------------------------------------------------------------------------

* g2, 8 units, crossed
* Eight units keep v1's drains small, so the array is a larger share of the
* node. GX is 0.8 of what ten units had, which holds kb and the DC gain.
xg2a  xn xp v1p v1n vf vss dg_gm
xg2b  xn xp v1p v1n vf vss dg_gm
xg2c  xn xp v1p v1n vf vss dg_gm
xg2d  xn xp v1p v1n vf vss dg_gm
xg2e  xn xp v1p v1n vf vss dg_gm
xg2f  xn xp v1p v1n vf vss dg_gm
xg2g  xn xp v1p v1n vf vss dg_gm
xg2h  xn xp v1p v1n vf vss dg_gm

* inner feedback g4, 4 units
xg4a  f4p f4n v1p v1n vf vss dg_gm
xg4b  f4p f4n v1p v1n vf vss dg_gm
xg4c  f4p f4n v1p v1n vf vss dg_gm
xg4d  f4p f4n v1p v1n vf vss dg_gm

* damping G1, 1.03 kohm a side to the reference
* With the cells' output conductance G1 is about 1.1 mS, over the 1.02 mS
* that QA = 0.80 needs, which takes back the Q that the cells' excess phase
* and the drawn x node's lower pole add. The centre tap gives v1
* common-mode conductance without gate load.
xr1p  v1p ref vss rppd w=2u l=7.7u
xr1n  v1n ref vss rppd w=2u l=7.7u

* ----------------------------------------------------------------------------
* Second integrator v2
* ----------------------------------------------------------------------------

* g3, 4 units, crossed
xg3a  v1n v1p outp outn vf vss dg_gm
xg3b  v1n v1p outp outn vf vss dg_gm
xg3c  v1n v1p outp outn vf vss dg_gm
xg3d  v1n v1p outp outn vf vss dg_gm

* ----------------------------------------------------------------------------
* Common mode
* ----------------------------------------------------------------------------

* trip-point reference of x and v1
* Eight self-connected units hold it at the cells' trip point and keep
* g7's common-mode gain into x at 0.36 (extracted block at typ, feedback
* inputs driven in common mode).
xrf1  ref ref ref ref vf vss dg_gm
xrf2  ref ref ref ref vf vss dg_gm
xrf3  ref ref ref ref vf vss dg_gm
xrf4  ref ref ref ref vf vss dg_gm
xrf5  ref ref ref ref vf vss dg_gm
xrf6  ref ref ref ref vf vss dg_gm
xrf7  ref ref ref ref vf vss dg_gm
xrf8  ref ref ref ref vf vss dg_gm
xdr   ref vss cap_cmim w=26u l=26u

* cells
* One cell more at either node would leave no room in the array's fixed
* part, so g4's common-mode gain is 0.57 and g3's 0.66 (same run).
xcm1a v1p v1n vf vss dg_cm
xcm2a outp outn vf vss dg_cm
xcm2b outp outn vf vss dg_cm
xcm2c outp outn vf vss dg_cm
xcm2d outp outn vf vss dg_cm

* ----------------------------------------------------------------------------
* Trim arrays
* ----------------------------------------------------------------------------
* The cells and the drawn wiring fill most of each node, so the fixed parts
* are the smallest MIM that the rules allow (MIM.f) and the units (13.5 and
* 16.3 fF) put code 7 on target on the extracted layout. Bit 3's bottom
* plate still holds about 14 fF, so code 0 stays slow: BQ2
* moves from 740 to 407 MHz over the codes at typ, against 774 to 401 MHz.
* Half-width switches would keep less of an off bit's drain, but their
* on-resistance leaves a pole and zero near 1.3 GHz that the pair's fit
* cannot separate at code 15. v1's units are the larger share of its node,
* so C1/C2 falls toward code 0 and the ideal Q with it, where the fixed cell
* poles lift Q most.
xa1p  v1p  vss c0 c1 c2 c3 vss dg_capbank cu=3.0u cf=1.145u
xa1n  v1n  vss c0 c1 c2 c3 vss dg_capbank cu=3.0u cf=1.145u
xa2p  outp vss c0 c1 c2 c3 vss dg_capbank cu=3.3u cf=1.145u
xa2n  outn vss c0 c1 c2 c3 vss dg_capbank cu=3.3u cf=1.145u

* ----------------------------------------------------------------------------
* Rail decoupling
* ----------------------------------------------------------------------------
xdf1  vf vss cap_cmim w=26u l=26u
xdf2  vf vss cap_cmim w=26u l=26u

* The block is drawn, so its wiring comes from the extracted layout and the
* schematic carries no wire loads.
.ends dg_bq2
