* ==============================================================================
* lshift.spice   Level shifter for the bit, vdd to vddd
* ==============================================================================

.subckt lshift d db q vdd vddd vss

* pull-downs from the vdd domain
* At ss_cold with VDD 0.85 V and VDDD 1.32 V these still win against keepers
* eight times as wide, so the worst crossing has ample margin.
Xpulla   nodea  d     vss    vss  sg13_lv_nmos w=1u   l=0.13u
Xpullb   nodeb  db    vss    vss  sg13_lv_nmos w=1u   l=0.13u

* cross-coupled keepers
* Each keeper is in series with a PMOS on its own input. A high input of
* 0.85 V leaves that PMOS under 0.5 V of gate drive, which weakens the keeper
* exactly while the pull-down has to win, and a low input turns it fully on.
Xkeepa   topa   nodeb vddd   vddd sg13_lv_pmos w=0.5u l=0.13u
Xlimita  nodea  d     topa   vddd sg13_lv_pmos w=0.5u l=0.13u
Xkeepb   topb   nodea vddd   vddd sg13_lv_pmos w=0.5u l=0.13u
Xlimitb  nodeb  db    topb   vddd sg13_lv_pmos w=0.5u l=0.13u

* output on vddd
Xoutn    q      nodea vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xoutp    q      nodea vddd   vddd sg13_lv_pmos w=1u   l=0.13u

.ends lshift
