* psr.sp supply rejection of the rails VF and VT
* ============================================================================
* psr.sp             supply rejection of the rails VF and VT
* ============================================================================
* The whole channel at code 7 with FIRE low and EN high. One volt of ac on
* the supply source gives VF/VDD and VT/VDD directly, and the peak of each
* over 1 kHz to 1 GHz is printed in dB. The curves go to psr.txt.

.include $ROOT/circuits/dg_gm.spice
.include $ROOT/circuits/dg_cm.spice
.include $ROOT/circuits/dg_capbank.spice
.include $ROOT/circuits/dg_tia.spice
.include $ROOT/circuits/dg_injector.spice
.include $ROOT/circuits/dg_replica.spice
.include $ROOT/circuits/dg_bq2.spice
.include $ROOT/circuits/dg_bq1.spice
.include $ROOT/circuits/dg_rpole.spice
.include $ROOT/circuits/dg_channel.spice

.param vdd=1.2 vddd=1.2

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* EN comes from logic on the same supply, so it carries the ripple too
vsup  vdd_s  0 dc {vdd} ac 1
rsup  vdd_s  vdd  0.1
ren   vdd_s  en   200
vinj  vinj_s 0 0.30
rinj  vinj_s vinj 50
vfire fire_s 0 0
rfire fire_s fire 500

* code 7 on both arrays, held by the sequencer through its drive
vc0 c0_s 0 {vddd}
vc1 c1_s 0 {vddd}
vc2 c2_s 0 {vddd}
vc3 c3_s 0 0
rc0 c0_s c0 500
rc1 c1_s c1 500
rc2 c2_s c2 500
rc3 c3_s c3 500
ri0 c0_s i0 500
ri1 c1_s i1 500
ri2 c2_s i2 500
ri3 c3_s i3 500

* ----------------------------------------------------------------------------
* Mixer model and loads
* ----------------------------------------------------------------------------
xrm  inp inn 0 rppd w=1u l=7.4u
xcmp inp 0 cap_cmim w=25.8u l=25.8u
xcmn inn 0 cap_cmim w=25.8u l=25.8u
clp  outp 0 150f
cln  outn 0 150f

xdut inp inn outp outn vinj fire c0 c1 c2 c3 i0 i1 i2 i3 en vdd 0 dg_channel

* Newton starts near the regulated state, as in the stab bench. From zero
* source stepping fails at slow_cold.
.nodeset
+ v(xdut.xcore.vf)=1.00 v(xdut.xcore.vt)=1.02 v(xdut.gf)=0.59 v(xdut.gt)=0.57
+ v(xdut.xcore.xrep.o1)=0.49 v(xdut.xcore.xrep.o2)=0.49 v(xdut.xcore.xrep.cm)=0.49
+ v(xdut.xcore.xrep.ts)=0.49 v(xdut.xcore.xrep.nn)=0.40
+ v(xdut.xcore.xrep.xrail.ia)=0.54 v(xdut.xcore.xrep.xrail.ib)=0.42
+ v(xdut.xcore.xrep.xampf.d)=0.70 v(xdut.xcore.xrep.xampf.da)=0.70
+ v(xdut.xcore.xrep.xampf.ns)=0.25 v(xdut.xcore.xrep.xampt.d)=0.70
+ v(xdut.xcore.xrep.xampt.da)=0.70 v(xdut.xcore.xrep.xampt.ns)=0.25

.options method=gear reltol=1e-4

.control
ac dec 20 1k 1g
let vf_gain = v(xdut.xcore.vf) / v(vdd)
let vt_gain = v(xdut.xcore.vt) / v(vdd)
let vf_db = db(vf_gain)
let vt_db = db(vt_gain)
meas ac vf_psr_db max vf_db
meas ac vt_psr_db max vt_db
set wr_singlescale
set wr_vecnames
wrdata psr.txt vf_gain vt_gain
.endc
.end
