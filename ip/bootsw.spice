* ==============================================================================
* bootsw.spice   Constant-VGS bootstrapped NMOS sampling switch
* ==============================================================================

.subckt bootsw in out ck ckb vdd vss

* main switch
* Wide enough for 2 kohm at ss_cold with VGS near 0.8 V and the body effect
* of a 0.73 V source.
Xswitch  in   gate out  vss  sg13_lv_nmos w=4u   l=0.13u ng=2

* bootstrap capacitor
* 150 fF keeps the gate within 10 % of VDD against about 15 fF of gate node.
Xboot    top  bottom    cap_cmim     w=10u  l=10u

* precharge in the off phase
Xcharge  top  gate vdd  top  sg13_lv_pmos w=1u   l=0.13u    ; restores the top plate in 195 ns
Xbottom  bottom ckb vss vss  sg13_lv_nmos w=1u   l=0.13u    ; empties the bottom plate

* gate discharge into ck
* The gate of the cascode sits at vdd, so the bootstrapped gate never puts
* more than VDD across its oxide. The ck driver sinks the gate charge.
Xoff     gate vdd  ck   vss  sg13_lv_nmos w=1u   l=0.13u    ; gate below 0.1 V within 1 ns

* bootstrap path in the on phase
Xtop     gate ctrl top  top  sg13_lv_pmos w=2u   l=0.13u    ; charges the gate node quickly
Xinput   bottom gate in vss  sg13_lv_nmos w=1u   l=0.13u    ; lifts the bottom plate to in

* control of the top-plate switch
* Xstart pulls ctrl down at the start of the on phase, then Xfollow holds it
* at the full input level so that Xtop sees VDD and no more.
Xlift    ctrl ck   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u    ; only a node to charge
Xstart   ctrl ck   bottom vss sg13_lv_nmos w=0.5u l=0.13u   ; only a node to discharge
Xfollow  ctrl gate bottom vss sg13_lv_nmos w=0.5u l=0.13u   ; passes the full input level

.ends bootsw
