* ==============================================================================
* quantiser_loads.spice   Quantiser and qlatch with the loop's loads
* ==============================================================================

.param tper  = 390.625n
.param thalf = {tper/2}
.param cm    = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd     vdd   0     {vdd}
vss     vss   0     0
ibias   ibias 0     2u
rbias   ibias 0     10meg

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------

rip     ips   inp   5k
rin     ins   inn   5k
rrst    rsts  rst   1k

xq      inp   inn   rst   outp  outn  ibias vdd   vss   quantiser
xl      outp  outn  d     db    vdd   vss   qlatch

* Input wells to substrate at the ddnwpsub figure for their area, because
* the layout extraction does not carry the well junction.
xwellp  inp   vss   cparasitic c=29f
xwelln  inn   vss   cparasitic c=29f

* four DAC switch gates of W = 1u, 20 fF of wire and the level shifter
* input on each of d and db
xgdn1   vss   d     vss   vss   sg13_lv_nmos w=1u l=0.13u
xgdn2   vss   d     vss   vss   sg13_lv_nmos w=1u l=0.13u
xgdp1   vdd   d     vdd   vdd   sg13_lv_pmos w=1u l=0.13u
xgdp2   vdd   d     vdd   vdd   sg13_lv_pmos w=1u l=0.13u
xgbn1   vss   db    vss   vss   sg13_lv_nmos w=1u l=0.13u
xgbn2   vss   db    vss   vss   sg13_lv_nmos w=1u l=0.13u
xgbp1   vdd   db    vdd   vdd   sg13_lv_pmos w=1u l=0.13u
xgbp2   vdd   db    vdd   vdd   sg13_lv_pmos w=1u l=0.13u
xcwd    d     vss   cap_cmim w=3.65u l=3.65u
xcwdb   db    vss   cap_cmim w=3.65u l=3.65u
xcld    d     vss   cap_cmim w=1.15u l=1.15u
xcldb   db    vss   cap_cmim w=1.15u l=1.15u

.options method=gear reltol=1e-4
