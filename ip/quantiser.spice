* ==============================================================================
* quantiser.spice   body-driven track-and-latch quantiser
* ==============================================================================

.subckt quantiser inp inn rst outp outn ibias vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 2 uA reference, long channel for mirror accuracy
xmbias  ibias ibias vdd   vdd   sg13_lv_pmos w=2u   l=2u ng=1
* input pair tail, two reference fingers, 4 uA in both phases
xmtail  tail  ibias vdd   vdd   sg13_lv_pmos w=4u   l=2u ng=2
* Speed-up source, 2 uA. It also runs during reset, into the reset devices,
* so the speed-up pair is already biased when rst falls.
xmspeed spd   ibias vdd   vdd   sg13_lv_pmos w=2u   l=2u ng=1

* ------------------------------------------------------------------------------
* Body-driven input pair
* ------------------------------------------------------------------------------

* Gates at ground, inputs on the n-wells. The body transconductance is only
* about 0.17 of gm, so the pair is large in area for offset. W/L = 2 is a
* compromise: narrower lifts the common source and keeps the drains in
* saturation while the outputs rise, wider keeps the source junction within
* 0.35 V of a 0.2 V well at ff_hot. Each input is drawn as two halves in
* wells of their own, on the diagonals of a common-centroid quad.
xm1a    dn    vss   tail  inp   sg13_lv_pmos w=3u   l=3u ng=2
xm1b    dn    vss   tail  inp   sg13_lv_pmos w=3u   l=3u ng=2
xm2a    dp    vss   tail  inn   sg13_lv_pmos w=3u   l=3u ng=2
xm2b    dp    vss   tail  inn   sg13_lv_pmos w=3u   l=3u ng=2

* The input wells' junction to the substrate is not part of this cell. It
* is entered where the quantiser is instantiated, because the layout
* extraction does not carry it and LVS has no device to match it with.

* ------------------------------------------------------------------------------
* Drain isolation
* ------------------------------------------------------------------------------

* Each pass device opens when its own output rises past the inverter
* threshold, so the winning output never reaches the input drain. The
* losing side stays connected and carries the tail to ground, which holds
* the common source low. The pass devices are long enough to match (their
* drop sets the input drain voltage) and the inverters are minimum size,
* because only the pass gates hang on them.
xmpassp dp    gp    outp  vss   sg13_lv_nmos w=1u   l=0.5u
xmpassn dn    gn    outn  vss   sg13_lv_nmos w=1u   l=0.5u
xminvpp gp    outp  vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u
xminvpn gp    outp  vss   vss   sg13_lv_nmos w=0.3u l=0.13u
xminvnp gn    outn  vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u
xminvnn gn    outn  vss   vss   sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

* reset to ground while rst is high, sized for release matching
xmrstp  outp  rst   vss   vss   sg13_lv_nmos w=1u   l=0.5u
xmrstn  outn  rst   vss   vss   sg13_lv_nmos w=1u   l=0.5u
* Regeneration, large in area for offset. Each side is two 3 um halves of a
* common-centroid quad. Keep the halves at least 3 um wide: narrower fingers
* carry less current, which lifts the balanced output level until the input
* drains leave saturation, and at ss_cold the latch then fails to regenerate.
xmlatpa outp  outn  vss   vss   sg13_lv_nmos w=3u   l=3u
xmlatpb outp  outn  vss   vss   sg13_lv_nmos w=3u   l=3u
xmlatna outn  outp  vss   vss   sg13_lv_nmos w=3u   l=3u
xmlatnb outn  outp  vss   vss   sg13_lv_nmos w=3u   l=3u
* speed-up pair, 1 uA each, long for matching, wells on their common source
xmsppa  outp  outn  spd   spd   sg13_lv_pmos w=2u   l=2u
xmsppb  outp  outn  spd   spd   sg13_lv_pmos w=2u   l=2u
xmspna  outn  outp  spd   spd   sg13_lv_pmos w=2u   l=2u
xmspnb  outn  outp  spd   spd   sg13_lv_pmos w=2u   l=2u

.ends quantiser
