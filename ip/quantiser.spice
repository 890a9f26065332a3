* ==============================================================================
* quantiser.spice   body-driven track-and-latch quantiser
* ==============================================================================

.subckt quantiser inp inn rst outp outn ibias vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 2 uA reference, long channel for mirror accuracy
xmbias  ibias ibias vdd   vdd   sg13_lv_pmos w=2u   l=2u ng=1
* tail, 4 uA, on through both phases
xmtail  tail  ibias vdd   vdd   sg13_lv_pmos w=4u   l=2u ng=2
* speed-up source, 2 uA, enabled by rst low
xmhead  head  rst   vdd   vdd   sg13_lv_pmos w=1u   l=0.13u
xmspeed spd   ibias head  vdd   sg13_lv_pmos w=2u   l=2u ng=1

* ------------------------------------------------------------------------------
* Body-driven input pair
* ------------------------------------------------------------------------------

* Gates at ground, inputs on the n-wells. Large area because the body
* transconductance is only about 0.17 of gm, which multiplies the threshold
* mismatch by about six at the input.
xm1     dn    vss   tail  inp   sg13_lv_pmos w=8u   l=2u ng=2
xm2     dp    vss   tail  inn   sg13_lv_pmos w=8u   l=2u ng=2

* Well to substrate, two wells of about 5.6u x 3.3u per input. The kit's
* isolbox holds exactly its ddnwpsub diode from NWell to bn once isosub is
* tied to the well, and it stands in for a bare ddnwpsub, which the sign-off
* netlist reader does not list as a device.
xwellp  inp   inp   vss   isolbox  w=5.6u l=6.6u
xwelln  inn   inn   vss   isolbox  w=5.6u l=6.6u

* ------------------------------------------------------------------------------
* Drain isolation
* ------------------------------------------------------------------------------

* Each pass device opens when its own output rises past the inverter
* threshold, so the winning output never reaches the input drain. The
* losing side stays connected and carries the tail to ground.
xmpassp dp    gp    outp  vss   sg13_lv_nmos w=0.5u l=0.13u
xmpassn dn    gn    outn  vss   sg13_lv_nmos w=0.5u l=0.13u
xminvpp gp    outp  vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u
xminvpn gp    outp  vss   vss   sg13_lv_nmos w=0.3u l=0.13u
xminvnp gn    outn  vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u
xminvnn gn    outn  vss   vss   sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

* reset to ground while rst is high
xmrstp  outp  rst   vss   vss   sg13_lv_nmos w=0.5u l=0.13u
xmrstn  outn  rst   vss   vss   sg13_lv_nmos w=0.5u l=0.13u
* regeneration
xmlatp  outp  outn  vss   vss   sg13_lv_nmos w=1u   l=0.5u
xmlatn  outn  outp  vss   vss   sg13_lv_nmos w=1u   l=0.5u
* speed-up pair, wells on their common source
xmspp   outp  outn  spd   spd   sg13_lv_pmos w=2u   l=1u
xmspn   outn  outp  spd   spd   sg13_lv_pmos w=2u   l=1u

.ends quantiser
