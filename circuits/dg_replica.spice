* ============================================================================
* dg_replica.spice   replica bias and rail regulators VF, VT
* ============================================================================
* Two replica units see about 105 mV from a divider on VF, and one 4 kohm
* rppd per unit and side feeds the same input into their outputs. The
* amplifier holds the two outputs equal, which leaves gm = 1/(4 kohm)
* whatever the output conductance of the units.

.subckt dg_replica en vf vt gf gfp gt gtp vdd vss
xamp  en o1 o2 gf vf vdd vss    dg_replica_amp
xrail gfp gtp o1 o2 vf vt vdd vss dg_replica_rail
rtie  gt gf 1
.ends dg_replica


* ============================================================================
* Error amplifier
* ============================================================================
* Two stages, Miller compensated. out falls when inp rises above inn.

.subckt dg_replica_amp en inp inn out rail vdd vss

* enable
xmenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmenp enb en vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bias, 10 uA at typ
xmb   nb  nb vdd vdd sg13_lv_pmos w=16u  l=2u    ad=5.44p as=5.44p pd=32.68u ps=32.68u
xrb   nb  nr vss     rppd         w=0.5u l=144u
xmbs  nr  en vss vss sg13_lv_nmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input stage
* PMOS pair with its wells on the tail, so the inputs can sit at 0.55 V on a
* 1.14 V supply. Offset is about 1.3 mV (sigma), mostly xm3 and xm4, and
* 1 mV at o1 - o2 moves gm by 1 %.
xmt   ns  nb  vdd vdd sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xm1   da  inp ns  ns  sg13_lv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xm2   d   inn ns  ns  sg13_lv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xm3   da  da  vss vss sg13_lv_nmos w=4u  l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm4   d   da  vss vss sg13_lv_nmos w=4u  l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output stage
* xm6 is sixteen xm4 in the same 4 um fingers and xm7 eight xmb, so the stage
* balances at the mirror voltage. Wider fingers in xm6 gave 0.5 mV of
* systematic offset.
xm6   out d   vss vss sg13_lv_nmos w=64u  l=2u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
xm7   out nb  vdd vdd sg13_lv_pmos w=128u l=2u ng=8  ad=24.32p as=29.12p pd=131u   ps=163.6u

* compensation, 1.3 pF, zero in the left half plane
xcc   out z   cap_cmim w=29.4u l=29.4u
xrz   z   d   vss rppd w=1u l=7.4u

* off state
xmbo  nb  en  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdo  d   enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoo  out en  vdd vdd sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* start-up
* At VF = 0 both inputs sit at 0 V and the amplifier has no error to act on.
* While the rail is below about 0.4 V a few uA are fed into inp, so the
* amplifier itself slews the pass gates down. Pulling the gates directly
* kicks d below ground through Cc and stalls the loop for 0.3 us.
xmsp  su  rail vdd vdd sg13_lv_pmos w=0.5u l=1u    ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsn  su  rail vss vss sg13_lv_nmos w=1u   l=0.5u  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbp  sub su   vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbn  sub su   vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmse  si  enb  vdd vdd sg13_lv_pmos w=1u   l=0.5u  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsi  inp sub  si  vdd sg13_lv_pmos w=1u   l=0.5u  ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
cwenb enb vss 2f
cwsu  su  vss 2f
cwsub sub vss 2f
cwsi  si  vss 1f
cwnb  nb  vss 5f
cwnr  nr  vss 2f
cwns  ns  vss 3f
cwda  da  vss 2f
cwd   d   vss 3f
cwz   z   vss 2f
.ends dg_replica_amp


* ============================================================================
* Pass devices, decoupling and replica
* ============================================================================

.subckt dg_replica_rail g gt o1 o2 vf vt vdd vss

* pass devices
* Fully on they leave 16 mV across at ss, -20 C, 1.14 V with 2.8 mA on VF,
* against 40 mV in the headroom budget. xmpt is 5/4 of xmpf, at
* the same current density: the filter draws about 1.0 mA, the TIA 1.3 mA.
xmpf  vf  g vdd vdd sg13_lv_pmos w=640u l=0.13u ng=32 ad=121.6p as=127.6p pd=652.2u ps=692.8u
xmpt  vt  gt vdd vdd sg13_lv_pmos w=800u l=0.13u ng=40 ad=152p   as=158p   pd=816u   ps=856u

* decoupling
* 5.4 pF on VF and 4.1 pF on VT hold the cells' switching currents
* locally; the loop itself is compensated inside the amplifier
xcf1  vf  vss cap_cmim w=30u l=30u
xcf2  vf  vss cap_cmim w=30u l=30u
xcf3  vf  vss cap_cmim w=30u l=30u
xcf4  vf  vss cap_cmim w=30u l=30u
xct1  vt  vss cap_cmim w=30u l=30u
xct2  vt  vss cap_cmim w=30u l=30u
xct3  vt  vss cap_cmim w=30u l=30u

* input divider
* About 105 mV across xrm at typ, so the unit and amplifier offsets are small
* against the signal. The lower half is shorter to centre the inputs on the
* trip point of the unit.
xrt1  vf  ta  vss rppd w=1u l=15.3u
xrt2  ta  ia  vss rppd w=1u l=15.3u
xrm   ia  ib  vss rppd w=1u l=15.7u
xrt3  ib  tb  vss rppd w=1u l=13.2u
xrt4  tb  vss vss rppd w=1u l=13.2u

* reference, 4 kohm per unit
xrr1  ia  o1  vss rppd w=1u l=15.3u
xrr2  ib  o2  vss rppd w=1u l=15.3u
xrr3  ia  o1  vss rppd w=1u l=15.3u
xrr4  ib  o2  vss rppd w=1u l=15.3u

* replica units
* Two units cut the share of their own offset by the square root of two.
xgm1  ia  ib  o1  o2  vf vss dg_gm
xgm2  ia  ib  o1  o2  vf vss dg_gm

* output common mode
* 20 kohm to the trip point of a self-connected unit. A dg_cm here puts its
* offset current straight into the balance and spreads gm by 14 % (sigma).
xgc   cm  cm  cm  cm  vf vss dg_gm
xrc1  o1  cm  vss rppd w=1u l=76.7u
xrc2  o2  cm  vss rppd w=1u l=76.7u

* wire loads
cwg   g   vss 20f
cwo1  o1  vss 5f
cwo2  o2  vss 5f
cwia  ia  vss 3f
cwib  ib  vss 3f
cwta  ta  vss 2f
cwtb  tb  vss 2f
cwcm  cm  vss 2f
cwvf  vf  vss 10f
cwvt  vt  vss 10f
.ends dg_replica_rail
