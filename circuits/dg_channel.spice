* ============================================================================
* dg_channel.spice   receive channel top level
* ============================================================================
* Blocks are .included by the decks. The sequencer is not inside: its code,
* icode and fire outputs arrive on c0-c3, i0-i3 and fire.

* ----------------------------------------------------------------------------
* Channel pins
* ----------------------------------------------------------------------------
* Each feedback loop that sign-off measures is closed here, at a pair of
* core ports joined to one net, so a loop bench can break it at exactly
* these ports with the layout inside untouched.
.subckt dg_channel inp inn outp outn vinj fire c0 c1 c2 c3 i0 i1 i2 i3 en vdd vss
xcore inp inn outp outn vinj fire c0 c1 c2 c3 i0 i1 i2 i3 en vdd vss
+     tp tn tp tn
+     b2p b2n b2p b2n b2p b2n
+     b1p b1n b1p b1n
+     gf gf gt gt
+     dg_core
.ends dg_channel

* ----------------------------------------------------------------------------
* Core with its loop ports
* ----------------------------------------------------------------------------
*   tp tn        TIA output        rfp rfn     TIA feedback resistors
*   b2p b2n      BQ2 output        f4p f4n     BQ2 inner feedback inputs
*                                  f7p f7n     BQ2 outer feedback inputs
*   b1p b1n      BQ1 output        fbp fbn     BQ1 feedback inputs
*   gf           VF amplifier      gfp         VF pass gate
*   gt           VT amplifier      gtp         VT pass gate
.subckt dg_core inp inn outp outn vinj fire c0 c1 c2 c3 i0 i1 i2 i3 en vdd vss
+     tp tn rfp rfn
+     b2p b2n f4p f4n f7p f7n
+     b1p b1n fbp fbn
+     gf gfp gt gtp

* bias and rails
xrep en vf vt gf gfp gt gtp vdd vss dg_replica

* test charge
xinj inp inn fire vinj i0 i1 i2 i3 vdd vss dg_injector

* signal path
xtia inp inn tp tn rfp rfn vt vss dg_tia
* crossed so that current into inp gives a positive output
xbq2 tn tp b2p b2n f4p f4n f7p f7n c0 c1 c2 c3 vf vss dg_bq2
xbq1 b2p b2n b1p b1n fbp fbn c0 c1 c2 c3 vf vss dg_bq1
xrp  b1p b1n outp outn c0 c1 c2 c3 vf vss dg_rpole

* wire loads
* runs between blocks are near 100 um, so 10 fF a net
cwtp  tp   vss 10f
cwtn  tn   vss 10f
cwb2p b2p  vss 10f
cwb2n b2n  vss 10f
cwb1p b1p  vss 10f
cwb1n b1n  vss 10f
cwvf  vf   vss 20f
cwvt  vt   vss 20f
cwc0  c0   vss 15f
cwc1  c1   vss 15f
cwc2  c2   vss 15f
cwc3  c3   vss 15f
.ends dg_core
