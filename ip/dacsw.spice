* ==============================================================================
* dacsw.spice   Feedback reference switches with D-gated drivers
* ==============================================================================

.subckt dacsw d db p2d vrefp vrefn lp ln vdd vss

* drivers for decision 1
* Each PMOS gate comes straight from its NAND and the NMOS gate of the same
* decision one inverter later, so an NMOS switch is the last to open.
Xnand1a  pgate_d  p2d  mid_d  vss  sg13_lv_nmos w=1u   l=0.13u
Xnand1b  mid_d    d    vss    vss  sg13_lv_nmos w=1u   l=0.13u
Xnand1c  pgate_d  p2d  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
Xnand1d  pgate_d  d    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
Xinv1p   ngate_d  pgate_d vdd vdd  sg13_lv_pmos w=1u   l=0.13u
Xinv1n   ngate_d  pgate_d vss vss  sg13_lv_nmos w=0.5u l=0.13u

* drivers for decision 0
Xnand0a  pgate_db p2d  mid_db vss  sg13_lv_nmos w=1u   l=0.13u
Xnand0b  mid_db   db   vss    vss  sg13_lv_nmos w=1u   l=0.13u
Xnand0c  pgate_db p2d  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
Xnand0d  pgate_db db   vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
Xinv0p   ngate_db pgate_db vdd vdd sg13_lv_pmos w=1u   l=0.13u
Xinv0n   ngate_db pgate_db vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference switches
* Sized for 2.1 kohm at ss_cold, where VREFP leaves the PMOS 0.68 V of gate
* drive and VREFN gives the NMOS the same.
Xpplus   lp  pgate_d  vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=3
Xnminus  ln  ngate_d  vrefn vss sg13_lv_nmos w=3u l=0.13u ng=3
Xpminus  ln  pgate_db vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=3
Xnplus   lp  ngate_db vrefn vss sg13_lv_nmos w=3u l=0.13u ng=3

.ends dacsw
