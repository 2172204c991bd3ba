* ============================================================================
* dg_rpole.spice     real-pole section of the cascade
* ============================================================================
* gin and the self-connected load gl are 3 units each (0.75 mS), sized for
* 334 MHz on 358 fF per side, of which 150 fF is the next stage and the
* test buffer. Alone it measures near 420 MHz at typ, because the node
* carries less than planned, which takes up part of the TIA's pole.

.subckt dg_rpole inp inn outp outn c0 c1 c2 c3 vf vss

* input gin, 3 units, crossed
xgin1 inn inp outp outn vf vss dg_gm
xgin2 inn inp outp outn vf vss dg_gm
xgin3 inn inp outp outn vf vss dg_gm

* load gl, 3 units self-connected
xgl1 outp outn outp outn vf vss dg_gm
xgl2 outp outn outp outn vf vss dg_gm
xgl3 outp outn outp outn vf vss dg_gm

* common mode
xcm1 outp outn vf vss dg_cm

* trim arrays
* lsb 15.5 fF (4.33 % of 358 fF)
xap outp vss c0 c1 c2 c3 vss dg_capbank cu=3.2u cf=1.2u
xan outn vss c0 c1 c2 c3 vss dg_capbank cu=3.2u cf=1.2u

* rail decoupling
xdf1 vf vss cap_cmim w=26u l=26u

* wire loads
* 5 fF of route and 3 fF of array top plate a node
cwop outp vss 8f
cwon outn vss 8f
.ends dg_rpole
