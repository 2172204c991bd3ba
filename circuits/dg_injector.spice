* ============================================================================
* dg_injector.spice  test charge injector, antiphase on both inputs
* ============================================================================
* Each side is a scaled copy of the trim array on its own code i0-i3, fed
* through an rppd so that R C is near 1 ns at the nominal code. FIRE steps
* the INP plate from vss to VINJ and the INN plate from VINJ to vss, so the
* charge arrives differentially and as a slow pulse.

.subckt dg_injector inp inn fire vinj i0 i1 i2 i3 vdd vss

* plate drivers
* both switch sets follow the same two inverters so their edges line up;
* each drives about 150 fF of switch gates in 50 ps
xmfn1 fireb fire  vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.8p as=0.8p pd=5.2u ps=5.2u
xmfp1 fireb fire  vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.6p as=1.6p pd=9.6u ps=9.6u
xmfn2 firet fireb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.8p as=0.8p pd=5.2u ps=5.2u
xmfp2 firet fireb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.6p as=1.6p pd=9.6u ps=9.6u

* plate switches
* NMOS only: 0.30 V at the source leaves 0.8 V of gate drive at 1.14 V
* and -20 C. 40 um keeps Ron near 40 ohm, so the switch node is within
* 1 % of VINJ by the pulse peak while the feed current still flows.
xsp1 swp firet vinj vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.2p as=7.2p pd=50u ps=50u
xsp0 swp fireb vss  vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.2p as=7.2p pd=50u ps=50u
xsn1 swn fireb vinj vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.2p as=7.2p pd=50u ps=50u
xsn0 swn firet vss  vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.2p as=7.2p pd=50u ps=50u

* feed resistors
* 1.23 kohm against 0.81 pF at code 7, the code at which the filter is
* nominal at typ, so the injector and filter scale from the same centre
xrip swp bpp vss rppd w=1u l=4.47u
xrin swn bpn vss rppd w=1u l=4.47u

* arrays
* lsb 35 fF on a fixed part of 16.1 lsb, the filter's ratios; 0.81 pF
* at code 7 is sized for the 100 mV pulse on a filter that lands on target
xap inp bpp i0 i1 i2 i3 vss dg_capbank cu=4.85u cf=19.45u wsu=2u
xan inn bpn i0 i1 i2 i3 vss dg_capbank cu=4.85u cf=19.45u wsu=2u

* VINJ decoupling
* 8 pF on chip, so the plate current of a firing is drawn locally; VINJ
* still sags about 2 % behind the tester's 50 ohm during a firing
xdvin1 vinj vss cap_cmim w=36u l=36u
xdvin2 vinj vss cap_cmim w=36u l=36u
xdvin3 vinj vss cap_cmim w=36u l=36u
xdvin4 vinj vss cap_cmim w=36u l=36u

* wire loads
cwfb fireb vss 3f
cwft firet vss 5f
cwsp swp   vss 3f
cwsn swn   vss 3f
cwbp bpp   vss 5f
cwbn bpn   vss 5f
.ends dg_injector
