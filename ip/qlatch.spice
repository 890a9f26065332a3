* ==============================================================================
* qlatch.spice   NOR set-reset latch for the quantiser decision
* ==============================================================================

.subckt qlatch setp setn d db vdd vss

* ------------------------------------------------------------------------------
* Set-reset core
* ------------------------------------------------------------------------------

* qb = NOR(setp, q)
xmap1   qbx   setp  vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u
xmap2   qb    q     qbx   vdd   sg13_lv_pmos w=0.6u l=0.13u
xman1   qb    setp  vss   vss   sg13_lv_nmos w=0.3u l=0.13u
xman2   qb    q     vss   vss   sg13_lv_nmos w=0.3u l=0.13u

* q = NOR(setn, qb)
xmbp1   qx    setn  vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u
xmbp2   q     qb    qx    vdd   sg13_lv_pmos w=0.6u l=0.13u
xmbn1   q     setn  vss   vss   sg13_lv_nmos w=0.3u l=0.13u
xmbn2   q     qb    vss   vss   sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------

* sized for about 30 fF of DAC driver gates and wire
xmdp    d     qb    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u
xmdn    d     qb    vss   vss   sg13_lv_nmos w=0.5u l=0.13u
xmdbp   db    q     vdd   vdd   sg13_lv_pmos w=1u   l=0.13u
xmdbn   db    q     vss   vss   sg13_lv_nmos w=0.5u l=0.13u

.ends qlatch
