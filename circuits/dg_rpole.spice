* ============================================================================
* dg_rpole.spice     real-pole section of the cascade
* ============================================================================
* gin = 6 and gl = 4 units give back a gain of 1.5 (1.38 with the cells'
* output conductance), so the sections ahead run at the lower swing of the
* level plan and the chain still makes 60 dBohm. gl on about 445 fF a side at
* code 7, of which 150 fF is the next stage and the test buffer, puts the
* pole near 356 MHz, which with the TIA's own roll-off and the sections'
* cell poles stands for the target's real pole at 334 MHz.

.subckt dg_rpole inp inn outp outn c0 c1 c2 c3 vf vss

* input gin, 6 units, crossed
xgin1 inn inp outp outn vf vss dg_gm
xgin2 inn inp outp outn vf vss dg_gm
xgin3 inn inp outp outn vf vss dg_gm
xgin4 inn inp outp outn vf vss dg_gm
xgin5 inn inp outp outn vf vss dg_gm
xgin6 inn inp outp outn vf vss dg_gm

* load gl, 4 units self-connected
xgl1 outp outn outp outn vf vss dg_gm
xgl2 outp outn outp outn vf vss dg_gm
xgl3 outp outn outp outn vf vss dg_gm
xgl4 outp outn outp outn vf vss dg_gm

* common mode
xcm1 outp outn vf vss dg_cm

* trim arrays
* lsb 4.33 % of the node at code 7
xap outp vss c0 c1 c2 c3 vss dg_capbank cu=3.75u cf=6.59u
xan outn vss c0 c1 c2 c3 vss dg_capbank cu=3.75u cf=6.59u

* rail decoupling
xdf1 vf vss cap_cmim w=26u l=26u

* wire loads
* 5 fF of route and 3 fF of array top plate a node
cwop outp vss 8f
cwon outn vss 8f
.ends dg_rpole
