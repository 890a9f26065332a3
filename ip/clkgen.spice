* ==============================================================================
* clkgen.spice   Non-overlapping two-phase clock with delayed phases
* ==============================================================================

.subckt clkgen clk test p1 p1d p1db p1di p1dib p1dt p1dtb p2 p2d p2db rst vdd vss

* ------------------------------------------------------------------------------
* Inputs from the 1.2 V domain
* ------------------------------------------------------------------------------

* clk and test swing to VDDD, which only turns the PMOS devices off harder, so
* plain inverters on vdd take them in.
Xclkn     clkb   clk    vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xclkp     clkb   clk    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
Xtestn    testb  test   vss    vss  sg13_lv_nmos w=0.3u l=0.13u
Xtestp    testb  test   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u

* ------------------------------------------------------------------------------
* Phase 1
* ------------------------------------------------------------------------------

* request and delay
* The request NOR charges its timing capacitor through the resistor but
* empties it directly. The 4 ns RC sets the gap before the phase and the long
* pull-down sets the delayed fall, so each is sized on its own. A shared RC
* could not hold both windows, because the threshold of the next inverter
* moves too far between ss_cold and ff_hot.
Xreq1_a   slow1  clkb   vss    vss  sg13_lv_nmos w=0.3u l=0.7u   ; delayed fall 2.0 ns to 5.3 ns
Xreq1_b   slow1  p2d    vss    vss  sg13_lv_nmos w=0.3u l=0.13u
Xreq1_c   pull1m clkb   vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
Xreq1_d   pull1  p2d    pull1m vdd  sg13_lv_pmos w=1u   l=0.13u
Xres1     pull1  slow1  vss         rppd     w=0.5u l=72u    ; 37 kohm, gap 3.6 ns to 8.7 ns
Xcap1     slow1  vss                cap_cmim w=8.2u l=8.2u
Xdel1n    late1b slow1  vss    vss  sg13_lv_nmos w=3u   l=0.13u  ; drives 32 um of gates
Xdel1p    late1b slow1  vdd    vdd  sg13_lv_pmos w=4u   l=0.13u

* delayed phase and its complement
* Every complement is taken from its own phase, so ckb of a bootstrapped
* switch follows ck on both edges, as the switch needs. Each ck driver also
* sinks the gate charge of two bootstrapped switches.
Xp1dn     p1d    late1b vss    vss  sg13_lv_nmos w=3u   l=0.13u
Xp1dp     p1d    late1b vdd    vdd  sg13_lv_pmos w=5u   l=0.13u
Xp1dbn    p1db   p1d    vss    vss  sg13_lv_nmos w=1u   l=0.13u
Xp1dbp    p1db   p1d    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u

* input sampling phase, stopped in test mode
Xp1di_a   p1di   late1b vss    vss  sg13_lv_nmos w=3u   l=0.13u
Xp1di_b   p1di   test   vss    vss  sg13_lv_nmos w=3u   l=0.13u
Xp1di_c   p1dim  test   vdd    vdd  sg13_lv_pmos w=6u   l=0.13u
Xp1di_d   p1di   late1b p1dim  vdd  sg13_lv_pmos w=6u   l=0.13u
Xp1dibn   p1dib  p1di   vss    vss  sg13_lv_nmos w=1u   l=0.13u
Xp1dibp   p1dib  p1di   vdd    vdd  sg13_lv_pmos w=2u   l=0.13u

* test sampling phase, run in test mode only
Xp1dt_a   p1dt   late1b vss    vss  sg13_lv_nmos w=3u   l=0.13u
Xp1dt_b   p1dt   testb  vss    vss  sg13_lv_nmos w=3u   l=0.13u
Xp1dt_c   p1dtm  testb  vdd    vdd  sg13_lv_pmos w=6u   l=0.13u
Xp1dt_d   p1dt   late1b p1dtm  vdd  sg13_lv_pmos w=6u   l=0.13u
Xp1dtbn   p1dtb  p1dt   vss    vss  sg13_lv_nmos w=1u   l=0.13u
Xp1dtbp   p1dtb  p1dt   vdd    vdd  sg13_lv_pmos w=2u   l=0.13u

* plain phase
* It rises with the delayed phase and falls with clk, one gate after it. The
* series PMOS devices are wide for a 1 ns edge into 50 fF at ss_cold.
Xp1_a     p1     clkb   vss    vss  sg13_lv_nmos w=1u   l=0.13u
Xp1_b     p1     late1b vss    vss  sg13_lv_nmos w=1u   l=0.13u
Xp1_c     p1m    clkb   vdd    vdd  sg13_lv_pmos w=6u   l=0.13u
Xp1_d     p1     late1b p1m    vdd  sg13_lv_pmos w=6u   l=0.13u

* quantiser reset
* rst follows p1, so it falls a whole gap after p2d and rises when phase 1
* ends.
Xrstn     rst    p1     vss    vss  sg13_lv_nmos w=1u   l=0.13u
Xrstp     rst    p1     vdd    vdd  sg13_lv_pmos w=2u   l=0.13u

* ------------------------------------------------------------------------------
* Phase 2
* ------------------------------------------------------------------------------

* request and delay
* The pull-down is longer than in phase 1 because its capacitor carries a
* smaller inverter.
Xreq2_a   slow2  clk    vss    vss  sg13_lv_nmos w=0.3u l=1.2u
Xreq2_b   slow2  p1d    vss    vss  sg13_lv_nmos w=0.3u l=0.13u
Xreq2_c   pull2m clk    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
Xreq2_d   pull2  p1d    pull2m vdd  sg13_lv_pmos w=1u   l=0.13u
Xres2     pull2  slow2  vss         rppd     w=0.5u l=72u
Xcap2     slow2  vss                cap_cmim w=8.2u l=8.2u
Xdel2n    late2b slow2  vss    vss  sg13_lv_nmos w=1u   l=0.13u
Xdel2p    late2b slow2  vdd    vdd  sg13_lv_pmos w=2u   l=0.13u

* delayed phase and its complement
Xp2dn     p2d    late2b vss    vss  sg13_lv_nmos w=1u   l=0.13u
Xp2dp     p2d    late2b vdd    vdd  sg13_lv_pmos w=2u   l=0.13u
Xp2dbn    p2db   p2d    vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xp2dbp    p2db   p2d    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u

* plain phase
Xp2_a     p2     clk    vss    vss  sg13_lv_nmos w=1u   l=0.13u
Xp2_b     p2     late2b vss    vss  sg13_lv_nmos w=1u   l=0.13u
Xp2_c     p2m    clk    vdd    vdd  sg13_lv_pmos w=4u   l=0.13u
Xp2_d     p2     late2b p2m    vdd  sg13_lv_pmos w=4u   l=0.13u

.ends clkgen
