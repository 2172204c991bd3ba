* ============================================================================
* dg_tia.spice       resistive-feedback inverter TIA
* ============================================================================
* One inverter per side on the rail vt. With the mixer model's 1 kohm per
* half, the transimpedance is 2 RF A/(1+A) Rm/(Rm + RF/(1+A)), which is
* about 0.77 kohm for RF near 470 ohm at a loop gain A of 8. The real pole
* gives back the rest of the channel's 60 dBohm.

.subckt dg_tia inp inn outp outn rfp rfn vt vss

* inverters
* 400 um a side: the gate-drain capacitance sits across RF, so a wider
* inverter lowers the TIA's own pole. VT is regulated so that the output
* common mode sits on the filter cells' trip point, so the width ratio
* sets the current (1.7 mA at typ) and the loop gain (8.8 at typ). The
* replica's slice of this inverter must follow any change of its fingers.
xmnp outp inp vss vss sg13_lv_nmos w=115u l=0.18u ng=24 ad=19.6p as=19.6p pd=138u ps=138u
xmpp outp inp vt  vt  sg13_lv_pmos w=285u l=0.18u ng=24 ad=48.5p as=48.5p pd=342u ps=342u
xmnn outn inn vss vss sg13_lv_nmos w=115u l=0.18u ng=24 ad=19.6p as=19.6p pd=138u ps=138u
xmpn outn inn vt  vt  sg13_lv_pmos w=285u l=0.18u ng=24 ad=48.5p as=48.5p pd=342u ps=342u

* feedback
* 2 um wide, so the contacts add 34 ohm to the 436 ohm of the body. The
* chain is centred at 59.8 dBohm at typ, because the cold corners raise
* every section's gain and rppd is high at slow_cold (61.3 dBohm there).
* rfp and rfn are joined to the outputs one level up.
xrfp rfp inp vss rppd w=2u l=3.35u
xrfn rfn inn vss rppd w=2u l=3.35u

* wire loads
cwip inp  vss 10f
cwin inn  vss 10f
cwop outp vss 5f
cwon outn vss 5f
.ends dg_tia
