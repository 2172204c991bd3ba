* ============================================================================
* dg_gm.spice        unit transconductor, degenerated inverter pair
* ============================================================================
* Output current is -gm times the input on each side (inverting), so signs
* are set by crossing the differential wires at the level above.
* Runs on the regulated rail vf, which the replica sets for gm = 1/(4 kohm).

.subckt dg_gm inp inn outp outn vf vss l=0.18u wn=2u wp=5u rsl=2u

* input inverters
* wp/wn = 2.5 puts the trip point near vf/2 at tt
xmnp outp inp snp vss sg13_lv_nmos w={wn} l={l} ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xmpp outp inp spp vf  sg13_lv_pmos w={wp} l={l} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xmnn outn inn snn vss sg13_lv_nmos w={wn} l={l} ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xmpn outn inn spn vf  sg13_lv_pmos w={wp} l={l} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}

* degeneration
* about 1.2 kohm, 11 mV per side at the unit current: the stack has only
* 8 mV to spare at ss, -20 C, 1.14 V with low rppd
xrnp snp vss vss rppd w=0.5u l={rsl}
xrpp vf  spp vss rppd w=0.5u l={rsl}
xrnn snn vss vss rppd w=0.5u l={rsl}
xrpn vf  spn vss rppd w=0.5u l={rsl}
.ends dg_gm
