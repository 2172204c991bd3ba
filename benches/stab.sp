* stab.sp loop gains of the TIA, BQ1, common-mode and rail loops
* ============================================================================
* stab.sp            loop breaks at the core's loop ports
* ============================================================================
* dg_core is placed with every loop that dg_channel closes left open at its
* port pair, and each pair is joined again through a 0 V probe (positive
* terminal on the forward side) with a current injection into the return
* side. At rest the channel is closed as in dg_channel. Each break is driven
* in turn for two ac runs, probe voltage and injected current, at trim codes
* 0 and 15 on both the filter and the injector arrays.
*
*   break  return      forward                drive
*   t      tp tn       tfp tfn (rfp rfn)      differential, common mode
*   b1     b1p b1n     b1fp b1fn (fbp fbn)    differential, common mode
*   b2     b2p b2n     b2fp b2fn (f4, f7)     common mode
*   gvf    gvf (gf)    gvfp (gfp)             single
*   gvt    gvt (gt)    gvtp (gtp)             single
*
* benches/stab_post.py combines each pair of runs into a loop gain. The TIA
* and BQ1 figures are differential margins. cm_pm_deg is the smallest margin
* of the common-mode loops that cross unity. A common-mode loop that never
* crosses prints its peak gain instead, which must stay 3 dB or more below
* unity. BQ2's differential loops belong to the loop bench.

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

.param vdd=1.2 vddd=1.2 code=0

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
vsup  vdd_s  0 {vdd}
rsup  vdd_s  vdd  0.1
ven   en_s   0 {vdd}
ren   en_s   en   200
vinj  vinj_s 0 0.30
rinj  vinj_s vinj 50
vfire fire_s 0 0
rfire fire_s fire 500

* trim code, every bit alike at 0 and 15
vcode code_s 0 {vddd*code/15}
rc0   code_s c0 500
rc1   code_s c1 500
rc2   code_s c2 500
rc3   code_s c3 500
ri0   code_s i0 500
ri1   code_s i1 500
ri2   code_s i2 500
ri3   code_s i3 500

* ----------------------------------------------------------------------------
* Mixer model and loads
* ----------------------------------------------------------------------------
xrm  inp inn 0 rppd w=1u l=7.4u
xcmp inp 0 cap_cmim w=25.8u l=25.8u
xcmn inn 0 cap_cmim w=25.8u l=25.8u
clp  outp 0 150f
cln  outn 0 150f

* ----------------------------------------------------------------------------
* Core and breaks
* ----------------------------------------------------------------------------
xcore inp inn outp outn vinj fire c0 c1 c2 c3 i0 i1 i2 i3 en vdd 0
+     tp tn tfp tfn
+     b2p b2n b2fp b2fn b2fp b2fn
+     b1p b1n b1fp b1fn
+     gvf gvfp gvt gvtp
+     dg_core

vtp  tfp  tp  dc 0 ac 0
vtn  tfn  tn  dc 0 ac 0
itp  0    tp  dc 0 ac 0
itn  0    tn  dc 0 ac 0

vb1p b1fp b1p dc 0 ac 0
vb1n b1fn b1n dc 0 ac 0
ib1p 0    b1p dc 0 ac 0
ib1n 0    b1n dc 0 ac 0

vb2p b2fp b2p dc 0 ac 0
vb2n b2fn b2n dc 0 ac 0
ib2p 0    b2p dc 0 ac 0
ib2n 0    b2n dc 0 ac 0

vgvf gvfp gvf dc 0 ac 0
igvf 0    gvf dc 0 ac 0
vgvt gvtp gvt dc 0 ac 0
igvt 0    gvt dc 0 ac 0

* Newton starts near the regulated state. From zero it falls back to
* source stepping, which costs 3 to 20 s for each of the 28 runs.
.nodeset
+ v(xcore.vf)=1.00 v(xcore.vt)=1.02 v(gvf)=0.59 v(gvt)=0.57
+ v(xcore.xrep.o1)=0.49 v(xcore.xrep.o2)=0.49 v(xcore.xrep.cm)=0.49
+ v(xcore.xrep.ts)=0.49 v(xcore.xrep.nn)=0.40
+ v(xcore.xrep.xrail.ia)=0.54 v(xcore.xrep.xrail.ib)=0.42
+ v(xcore.xrep.xampf.d)=0.70 v(xcore.xrep.xampf.da)=0.70
+ v(xcore.xrep.xampf.ns)=0.25 v(xcore.xrep.xampt.d)=0.70
+ v(xcore.xrep.xampt.da)=0.70 v(xcore.xrep.xampt.ns)=0.25

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
foreach code 0 15
  alterparam code=$code
  reset

  * differential
  foreach loop t b1
    alter v{$loop}p acmag=0.5
    alter v{$loop}n acmag=0.5
    alter v{$loop}n acphase=180
    ac dec 40 10 20g
    wrdata {$loop}_dm_v_{$code}.txt v({$loop}p) v({$loop}n) v({$loop}fp) v({$loop}fn) i(v{$loop}p) i(v{$loop}n)
    alter v{$loop}p acmag=0
    alter v{$loop}n acmag=0
    alter v{$loop}n acphase=0
    alter i{$loop}p acmag=0.5
    alter i{$loop}n acmag=0.5
    alter i{$loop}n acphase=180
    ac dec 40 10 20g
    wrdata {$loop}_dm_i_{$code}.txt v({$loop}p) v({$loop}n) v({$loop}fp) v({$loop}fn) i(v{$loop}p) i(v{$loop}n)
    alter i{$loop}p acmag=0
    alter i{$loop}n acmag=0
    alter i{$loop}n acphase=0
  end

  * common mode
  foreach loop t b1 b2
    alter v{$loop}p acmag=1
    alter v{$loop}n acmag=1
    ac dec 40 10 20g
    wrdata {$loop}_cm_v_{$code}.txt v({$loop}p) v({$loop}n) v({$loop}fp) v({$loop}fn) i(v{$loop}p) i(v{$loop}n)
    alter v{$loop}p acmag=0
    alter v{$loop}n acmag=0
    alter i{$loop}p acmag=1
    alter i{$loop}n acmag=1
    ac dec 40 10 20g
    wrdata {$loop}_cm_i_{$code}.txt v({$loop}p) v({$loop}n) v({$loop}fp) v({$loop}fn) i(v{$loop}p) i(v{$loop}n)
    alter i{$loop}p acmag=0
    alter i{$loop}n acmag=0
  end

  * rails
  foreach loop gvf gvt
    alter v{$loop} acmag=1
    ac dec 40 10 20g
    wrdata {$loop}_se_v_{$code}.txt v({$loop}) v({$loop}p) i(v{$loop})
    alter v{$loop} acmag=0
    alter i{$loop} acmag=1
    ac dec 40 10 20g
    wrdata {$loop}_se_i_{$code}.txt v({$loop}) v({$loop}p) i(v{$loop})
    alter i{$loop} acmag=0
  end
end
.endc
.end
