* ============================================================================
* dg_replica.spice   replica bias and rail regulators VF, VT
* ============================================================================
* VF: two replica units see about 105 mV from a divider on VF, and one
* 4 kohm rppd per unit and side feeds the same input into their outputs.
* The amplifier holds the two outputs equal, which leaves gm = 1/(4 kohm)
* whatever the output conductance of the units.
* VT: a slice of the TIA inverter on VT, self-connected, is held on the trip
* point of a self-connected unit on VF, so the TIA output common mode sits
* where BQ2's input cells expect it.

.subckt dg_replica en vf vt gf gfp gt gtp vdd vss
xbias en enb nn vdd vss dg_replica_bias
xampf en enb nn o1 o2 gf vf vdd vss dg_replica_amp
xampt en enb nn cm ts gt vt vdd vss dg_replica_amp
xrail gfp gtp o1 o2 cm ts vf vt vdd vss dg_replica_rail
.ends dg_replica


* ============================================================================
* Bias
* ============================================================================

.subckt dg_replica_bias en enb nn vdd vss

* enable
xmenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmenp enb en vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reference, 10 uA at typ
xmbs  nr  enb vdd vdd sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrb   nr  nn  vss     rppd         w=0.5u l=176u
xmnd  nn  nn  vss vss sg13_lv_nmos w=4u   l=2u    ad=1.36p as=1.36p pd=8.68u ps=8.68u

* off state
xmno  nn  enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
cwenb enb vss 4f
cwnn  nn  vss 8f
cwnr  nr  vss 2f
.ends dg_replica_bias


* ============================================================================
* Error amplifier
* ============================================================================
* Two stages, Miller compensated. out falls when inp rises above inn.
* The load of the first stage and the output device are PMOS on vdd, so
* above the loop's crossover the compensation capacitor ties out to vdd
* and the pass gates follow the supply. An NMOS output stage held them to
* vss there, and the rails then carried more ripple than the supply.

.subckt dg_replica_amp en enb nn inp inn out rail vdd vss

* input stage
* NMOS pair: at L = 2 um and 5 uA it needs 0.27 V of gate drive at ss and
* -20 C, so with the inputs at the trip point the tail keeps 0.18 V
xmt   ns  nn  vss vss sg13_lv_nmos w=4u  l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm1   da  inp ns  vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xm2   d   inn ns  vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* long mirror, whose mismatch is most of the input offset
xm3   da  da  vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=4.24p pd=17.52u ps=25.68u
xm4   d   da  vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=4.24p pd=17.52u ps=25.68u

* output stage, 80 uA
* xm6 at L = 0.5 um keeps the gate load on d small. Its width puts d within
* 10 mV of da at the locked corners, so both sides of the pair and mirror
* see the same drain voltage and the systematic offset stays below 0.4 mV.
xm6   out d   vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24 ad=18.24p as=19.74p pd=105.12u ps=117.02u
xm7   out nn  vss vss sg13_lv_nmos w=32u l=2u   ng=8  ad=6.08p  as=6.68p  pd=35.04u ps=39.34u

* compensation, 1.3 pF, zero in the left half plane
xcc   out z   cap_cmim w=29.4u l=29.4u
xrz   z   d   vss rppd w=1u l=7.4u

* off state
xmdo  d   en  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoo  out en  vdd vdd sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* start-up
* At a rail of 0 V both inputs sit at 0 V, the pair is off and the
* amplifier has no error to act on. While the rail is below about 0.4 V a
* few uA are drawn from da, so the mirror lifts d and the output stage
* slews the pass gates down. Pulling the gates directly kicks d through Cc
* and stalls the loop.
xmsp  su  rail vdd vdd sg13_lv_pmos w=0.5u l=1u    ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsn  su  rail vss vss sg13_lv_nmos w=1u   l=0.5u  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsi  da  su   si  vss sg13_lv_nmos w=0.5u l=4u    ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmse  si  en   vss vss sg13_lv_nmos w=0.5u l=0.5u  ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
cwsu  su  vss 2f
cwsi  si  vss 1f
cwns  ns  vss 3f
cwda  da  vss 2f
cwd   d   vss 3f
cwz   z   vss 2f
cwout out vss 5f
.ends dg_replica_amp


* ============================================================================
* Pass devices, decoupling and replicas
* ============================================================================

.subckt dg_replica_rail g gt o1 o2 cm ts vf vt vdd vss

* pass devices
* Fully on they leave 16 mV across at ss, -20 C, 1.14 V with 2.8 mA on VF,
* against 40 mV in the headroom budget. xmpt is 5/4 of xmpf because VT
* sits about 20 mV above VF and the TIA draws as much as the filter.
xmpf  vf  g  vdd vdd sg13_lv_pmos w=640u l=0.13u ng=32 ad=121.6p as=127.6p pd=652.2u ps=692.8u
xmpt  vt  gt vdd vdd sg13_lv_pmos w=800u l=0.13u ng=40 ad=152p   as=158p   pd=816u   ps=856u

* decoupling
* 5.4 pF on VF and 4.1 pF on VT hold the cells' switching currents
* locally; the loops are compensated inside the amplifiers
* The class-AB cells draw supply current at twice the signal frequency, and
* its ripple on VF moves BQ2's gain against its rppd loads on X, which sets
* HD3. The MOS capacitor adds 50 pF in 200 short fingers, whose channel
* resistance keeps its corner near 6 GHz (estimate). It sits on the rail,
* not in the drawn BQ2, because it is 32 ohm at 100 MHz against well under
* 1 ohm of VF wiring between them (estimate).
xdmf  vss vf  vss vss sg13_lv_nmos w=2000u l=2u ng=200 ad=340p as=343.4p pd=2068u ps=2088.7u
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

* output common mode and trip point
* 20 kohm to the trip point of a self-connected unit. A dg_cm here puts its
* offset current straight into the balance and spreads gm by 14 % (sigma).
* The same node is the VT loop's reference.
xgc   cm  cm  cm  cm  vf vss dg_gm
xrc1  o1  cm  vss rppd w=1u l=76.7u
xrc2  o2  cm  vss rppd w=1u l=76.7u

* TIA slice
* One finger of each TIA device, 1/24 of a side, self-connected on VT. Its
* trip point moves with current density, so it must follow the TIA's finger.
xmtp  ts  ts  vt  vt  sg13_lv_pmos w=11.875u l=0.18u ad=4.04p as=4.04p pd=24.43u ps=24.43u
xmtn  ts  ts  vss vss sg13_lv_nmos w=4.79u   l=0.18u ad=1.63p as=1.63p pd=10.26u ps=10.26u

* wire loads
cwg   g   vss 20f
cwgt  gt  vss 20f
cwo1  o1  vss 5f
cwo2  o2  vss 5f
cwia  ia  vss 3f
cwib  ib  vss 3f
cwta  ta  vss 2f
cwtb  tb  vss 2f
cwcm  cm  vss 5f
cwts  ts  vss 3f
cwvf  vf  vss 10f
cwvt  vt  vss 10f
.ends dg_replica_rail
