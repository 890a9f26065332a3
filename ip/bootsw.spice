* ==============================================================================
* bootsw.spice   Constant-VGS bootstrapped NMOS sampling switch
* ==============================================================================

.subckt bootsw in out ck ckb vdd vss

* main switch
* Twice the width that 2 kohm needs. A lower on-resistance keeps the output
* close to the input while the gate rises, so the gate-to-output voltage stays
* near VDD when a plate starts from the far reference.
Xswitch  in     gate out    bottom sg13_lv_nmos w=8u   l=0.13u ng=4

* bootstrap capacitor
* 250 fF against about 30 fF on the gate node gives VGS of 0.78 V at ss_cold.
Xboot    top    bottom      cap_cmim     w=13u  l=13u

* precharge in the off phase
* Xbottom is wide because the bottom plate carries the isolated p-well.
Xcharge  top    gate vdd    top    sg13_lv_pmos w=1u   l=0.13u ; refills the top plate in 195 ns
Xbottom  bottom ckb  vss    vss    sg13_lv_nmos w=2u   l=0.13u ; empties the bottom plate

* gate discharge into ck
* Xoff is narrow on purpose, so that the gate falls over about 1 ns while ckb
* empties the bottom plate. A faster fall leaves the top plate at the input
* plus VDD above a grounded gate, across the oxide of Xcharge. The ck driver
* sinks the gate charge.
Xoff     gate   vdd  ck     vss    sg13_lv_nmos w=0.5u  l=0.13u ; gate below 0.1 V within 1 ns

* bootstrap path in the on phase
* Xtop is long and narrow on purpose. The gate then rises over about 10 ns,
* slower than the plate settles, which avoids a gate-to-output overshoot.
Xtop     gate   ctrl top    top    sg13_lv_pmos w=0.3u l=1u
Xinput   bottom gate in     bottom sg13_lv_nmos w=4u   l=0.13u ng=2 ; catches the floating bottom plate early

* control of the top-plate switch
* Xstart pulls ctrl down at the start of the on phase, then Xfollow holds it
* at the full input level so that Xtop sees VDD and no more.
Xlift    ctrl   ck   vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ; only a node to charge
Xstart   ctrl   ck   bottom vss    sg13_lv_nmos w=0.5u l=0.13u ; only a node to discharge
Xfollow  ctrl   gate bottom bottom sg13_lv_nmos w=0.5u l=0.13u ; passes the full input level

* isolated p-well of Xswitch, Xinput and Xfollow
* Their gates ride VDD above the input, up to 1.8 V at ff_hot. On the
* substrate that voltage would stand across the oxide, gate to bulk, against
* the 1.2 V rating. The p-well on the bottom plate sits at the input while the
* switch is on and at vss while it is off. Its n-well on vdd stays reverse
* biased over the input range.
* The well's junction to its n-well is held as its capacitance, 25 fF, the
* middle of the 22 fF to 28 fF that the kit's dpwdnw diode gives for an
* 8 um by 6 um well over the input range. The isolbox device itself, with
* its diodes, stopped the modulator transient at the diode's inner node.
Xiso     bottom vdd  cparasitic c=25f

* n-well of Xcharge and Xtop
* The shared well follows the top plate and stays reverse biased, so its
* junction to the substrate is held as its capacitance, 9 fF, which the kit's
* ddnwpsub diode gives for a 4 um by 3 um well at 1.5 V reverse bias. It is a
* parasitic, not a device.
Xwell    top    vss  cparasitic c=9f

.ends bootsw
