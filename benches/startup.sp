* startup.sp rails and output common mode from a supply ramp and from EN
* ============================================================================
* startup.sp         start-up of the rails and the output common mode
* ============================================================================
* Two copies of the channel run in one transient. In the first the supply
* ramps from 0 V in 1 us with EN tied to it through its drive. In the
* second the supply is up and EN rises. Both events start at 0.1 us, and
* benches/startup_post.py takes from startup.txt the time from each event
* until VF, VT and the output common mode stay within 1 % of their final
* values. The supply ramp is timed from its start, so its own 1 us counts.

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
.param start=0.1u ramp=1u edge=100p

* ----------------------------------------------------------------------------
* One channel with its mixer model, loads and controls
* ----------------------------------------------------------------------------
.subckt startup_channel vdd en
xdut inp inn outp outn vinj fire c0 c1 c2 c3 i0 i1 i2 i3 en vdd 0 dg_channel

* mixer model and next stage
xrm  inp inn 0 rppd w=1u l=7.4u
xcmp inp 0 cap_cmim w=25.8u l=25.8u
xcmn inn 0 cap_cmim w=25.8u l=25.8u
clp  outp 0 150f
cln  outn 0 150f

* code 7 and FIRE low from the sequencer, VINJ from the tester
vhigh high 0 {vddd}
rc0   high c0 500
rc1   high c1 500
rc2   high c2 500
rc3   0    c3 500
ri0   high i0 500
ri1   high i1 500
ri2   high i2 500
ri3   0    i3 500
rfire 0    fire 500
vinj  vinj_s 0 0.30
rinj  vinj_s vinj 50
.ends startup_channel

* ----------------------------------------------------------------------------
* Supply ramp, EN tied to the supply
* ----------------------------------------------------------------------------
vramp ramp_s 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
rramp ramp_s ramp_vdd 0.1
rrenb ramp_s ramp_en  200
xramp ramp_vdd ramp_en startup_channel

* ----------------------------------------------------------------------------
* EN raised with the supply up
* ----------------------------------------------------------------------------
vsup  sup_s 0 {vdd}
rsup  sup_s en_vdd 0.1
ven   en_s  0 pwl(0 0 {start} 0 {start+edge} {vdd})
ren   en_s  en_en 200
xenab en_vdd en_en startup_channel

.options method=gear reltol=1e-4 noinit

.control
* measured nodes only
save v(ramp_s) v(en_s)
save v(xramp.xdut.xcore.vf) v(xramp.xdut.xcore.vt) v(xramp.outp) v(xramp.outn)
save v(xenab.xdut.xcore.vf) v(xenab.xdut.xcore.vt) v(xenab.outp) v(xenab.outn)
save v(xenab.xdut.tp) v(xenab.xdut.tn) v(xenab.xdut.xcore.xrep.cm)
save v(xenab.xdut.xcore.xrep.o1) v(xenab.xdut.xcore.xrep.o2)
tran 2n 3u 0 2n
let ramp_vf = v(xramp.xdut.xcore.vf)
let ramp_vt = v(xramp.xdut.xcore.vt)
let ramp_cm = (v(xramp.outp) + v(xramp.outn)) / 2
let enable_vf = v(xenab.xdut.xcore.vf)
let enable_vt = v(xenab.xdut.xcore.vt)
let enable_cm = (v(xenab.outp) + v(xenab.outn)) / 2
let tia_error = (v(xenab.xdut.tp) + v(xenab.xdut.tn)) / 2 - v(xenab.xdut.xcore.xrep.cm)
let sense = v(xenab.xdut.xcore.xrep.o1) - v(xenab.xdut.xcore.xrep.o2)
let ramp = v(ramp_s)
let enable = v(en_s)
set wr_singlescale
set wr_vecnames
wrdata startup.txt ramp enable ramp_vf ramp_vt ramp_cm enable_vf enable_vt enable_cm tia_error sense
.endc
.end
