* ==============================================================================
* quantiser_fixture.spice   quantiser, its latch, loads and stimulus
* ==============================================================================

.param cmpos = 0.5
.param cm    = {0.2+cmpos*(vdd-0.4)}
.param tper  = 390.625n
.param thalf = {tper/2}
.param tin   = 20n
.param s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0 s8=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd     vdd   0     {vdd}
vss     vss   0     0
ibias   ibias 0     2u
rbias   ibias 0     10meg

* ------------------------------------------------------------------------------
* Reset clock
* ------------------------------------------------------------------------------

* Low from t = 0, so the first latch phase starts from the operating point
* and its decision is ignored. Decision k starts at k*tper.
vrst    rsts  0     pulse(0 {vdd} {thalf} 1n 1n {thalf-1n} {tper})
rrst    rsts  rst   1k

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* Slot k holds inp - inn for decision k and changes 20 ns into the reset
* phase before it.
vip     ips   0     pwl(0 {cm+s1/2}
+ {1*tper+thalf+tin} {cm+s1/2} {1*tper+thalf+tin+1n} {cm+s2/2}
+ {2*tper+thalf+tin} {cm+s2/2} {2*tper+thalf+tin+1n} {cm+s3/2}
+ {3*tper+thalf+tin} {cm+s3/2} {3*tper+thalf+tin+1n} {cm+s4/2}
+ {4*tper+thalf+tin} {cm+s4/2} {4*tper+thalf+tin+1n} {cm+s5/2}
+ {5*tper+thalf+tin} {cm+s5/2} {5*tper+thalf+tin+1n} {cm+s6/2}
+ {6*tper+thalf+tin} {cm+s6/2} {6*tper+thalf+tin+1n} {cm+s7/2}
+ {7*tper+thalf+tin} {cm+s7/2} {7*tper+thalf+tin+1n} {cm+s8/2})
vin     ins   0     pwl(0 {cm-s1/2}
+ {1*tper+thalf+tin} {cm-s1/2} {1*tper+thalf+tin+1n} {cm-s2/2}
+ {2*tper+thalf+tin} {cm-s2/2} {2*tper+thalf+tin+1n} {cm-s3/2}
+ {3*tper+thalf+tin} {cm-s3/2} {3*tper+thalf+tin+1n} {cm-s4/2}
+ {4*tper+thalf+tin} {cm-s4/2} {4*tper+thalf+tin+1n} {cm-s5/2}
+ {5*tper+thalf+tin} {cm-s5/2} {5*tper+thalf+tin+1n} {cm-s6/2}
+ {6*tper+thalf+tin} {cm-s6/2} {6*tper+thalf+tin+1n} {cm-s7/2}
+ {7*tper+thalf+tin} {cm-s7/2} {7*tper+thalf+tin+1n} {cm-s8/2})
rip     ips   inp   5k
rin     ins   inn   5k

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------

xq      inp   inn   rst   outp  outn  ibias vdd   vss   quantiser
xl      outp  outn  d     db    vdd   vss   qlatch

* Input wells to substrate, two drawn wells per input, entered as the kit's
* parasitic capacitance at the ddnwpsub figure for their area (bench wells),
* because the layout extraction does not carry the well junction.
xwellp  inp   vss   cparasitic c=29f
xwelln  inn   vss   cparasitic c=29f

* Each of d and db drives four DAC switch gates of W = 1u, 20 fF of wire and
* the level shifter input.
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
