* ============================================================================
* dg_tia.spice       resistive-feedback inverter TIA
* ============================================================================
* One inverter per side on the rail vt. With the mixer model's 1 kohm per
* half, the transimpedance is 2 RF A/(1+A) Rm/(Rm + RF/(1+A)), which is
* 1 kohm (60 dBohm) for RF near 600 ohm at a loop gain A of 8.

.subckt dg_tia inp inn outp outn rfp rfn vt vss

* inverters
* L = 0.18 um keeps the trip point of the filter cells, so the output
* common mode matches the next stage's input. 0.65 mA a side gives a loop
* gain near 8 against the mixer's 1 pF and the injector's 0.9 pF.
xmnp outp inp vss vss sg13_lv_nmos w=160u l=0.18u ng=32 ad=27.2p as=27.2p pd=192u ps=192u
xmpp outp inp vt  vt  sg13_lv_pmos w=400u l=0.18u ng=32 ad=68p   as=68p   pd=480u ps=480u
xmnn outn inn vss vss sg13_lv_nmos w=160u l=0.18u ng=32 ad=27.2p as=27.2p pd=192u ps=192u
xmpn outn inn vt  vt  sg13_lv_pmos w=400u l=0.18u ng=32 ad=68p   as=68p   pd=480u ps=480u

* feedback
* 700 ohm: the filter loses 1.6 dB at DC, which the TIA makes up; the
* loop gain is 8.1 at typ with the mixer model. 2 um wide, so the contacts
* add 34 ohm
xrfp rfp inp vss rppd w=2u l=5.1u
xrfn rfn inn vss rppd w=2u l=5.1u

* wire loads
cwip inp  vss 10f
cwin inn  vss 10f
cwop outp vss 5f
cwon outn vss 5f
.ends dg_tia
