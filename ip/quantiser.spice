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
* 0.35 V of a 0.2 V well at ff_hot.
xm1     dn    vss   tail  inp   sg13_lv_pmos w=6u   l=3u ng=1
xm2     dp    vss   tail  inn   sg13_lv_pmos w=6u   l=3u ng=1

* Well to substrate, two wells of about 5.6u x 3.3u per input, entered as
* the capacitance of the kit's ddnwpsub for that area: 18 fF at 0.2 V, 16 fF
* at 0.45 V and 15 fF at 0.8 V. Its leakage, under 1 pA at 85 C, is left out.
* The diode itself stiffened the top-level transient to a halt.
xwellp  inp   vss   cparasitic c=16f
xwelln  inn   vss   cparasitic c=16f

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
* regeneration, large in area because its offset share equals the input pair's
xmlatp  outp  outn  vss   vss   sg13_lv_nmos w=3u   l=3u
xmlatn  outn  outp  vss   vss   sg13_lv_nmos w=3u   l=3u
* speed-up pair, 1 uA each, long for matching, wells on their common source
xmspp   outp  outn  spd   spd   sg13_lv_pmos w=4u   l=2u
xmspn   outn  outp  spd   spd   sg13_lv_pmos w=4u   l=2u

.ends quantiser
