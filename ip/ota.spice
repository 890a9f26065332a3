* ==============================================================================
* ota.spice   Two-stage Miller OTA with body-driven CMFB
* ==============================================================================

.subckt ota inp inn outp outn vcm ibias vdd vss

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------

* Every PMOS mirror device has l = 2u and 4 um fingers, so the tail runs at
* 4 times the reference, each second-stage load at 3.5 times and the CMFB
* tail at 2 times. The low density keeps the loads out of triode at
* VCM + 0.28 V on 0.85 V.
XMREF   ibias ibias vdd   vdd   sg13_lv_pmos w=16u  l=2u ng=4
XMTAIL  tail  ibias vdd   vdd   sg13_lv_pmos w=64u  l=2u ng=16

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* input pair, wells on the common source
* Area for flicker noise: 225 um2 a device holds OTA 1's in-band noise
* estimate under 8.8 uV at every corner, where 60 um2 gave 12.1 uV to
* 13.0 uV. Deep weak inversion keeps VSG low, so the tail has 0.31 V at
* ss_cold.
XM1     d1n   inp   tail  tail  sg13_lv_pmos w=150u l=1.5u ng=30
XM2     d1p   inn   tail  tail  sg13_lv_pmos w=150u l=1.5u ng=30
* Well-to-substrate junctions are estimates entered as the kit's parasitic
* capacitor, from ddnwpsub at the drawn well size (65 x 14 um here, two rows
* of 30 fingers; 14 x 8.4 um for each CMFB well), because signoff does not
* accept ddnwpsub in a cell.
XDTAIL  tail  vss   cparasitic c=113f

* CMFB-controlled loads
* Wide for a low saturation voltage at ff_hot, where the first-stage outputs
* sit near 0.16 V, and for a low ncm, which keeps XMC1 in saturation.
XM3     d1n   ncm   vss   vss   sg13_lv_nmos w=32u  l=4u ng=8
XM4     d1p   ncm   vss   vss   sg13_lv_nmos w=32u  l=4u ng=8

* cross-coupled gain boost
* Cancels 44% to 56% of the first-stage output conductance at the corners
* and 74% at ff, 0 C, 0.85 V with wcs passives, where it cancels most. It
* shares the second stage's length and gate voltage, so its current follows
* XM5, but its gm over the loads' conductance still falls by about a
* quarter from 0 C to 85 C. Past 100% the first stage has a negative
* conductance and latches, so the width is set at that crossing.
XM3X    d1n   d1p   vss   vss   sg13_lv_nmos w=0.44u l=1.5u
XM4X    d1p   d1n   vss   vss   sg13_lv_nmos w=0.44u l=1.5u

* ------------------------------------------------------------------------------
* Second stage and compensation
* ------------------------------------------------------------------------------

* Length 1.5u for output resistance. Width sets VGS near 0.27 V at tt, which
* keeps the pair VSD above 0.2 V at every corner and the load VDS as high as
* that allows.
XM5     outp  d1n   vss   vss   sg13_lv_nmos w=32u  l=1.5u ng=8
XM6     outn  d1p   vss   vss   sg13_lv_nmos w=32u  l=1.5u ng=8
XM7     outp  ibias vdd   vdd   sg13_lv_pmos w=56u  l=2u ng=14
XM8     outn  ibias vdd   vdd   sg13_lv_pmos w=56u  l=2u ng=14

* Miller capacitors with nulling resistors
* 34 um square holds OTA 1's phase margin near 59 deg at ff_hot against the
* larger input pair's transconductance.
* About 5.2 kohm, 1.8 times 1/gm5 at tt, so the zero sits in the left half
* plane near the second pole. A larger value lifts the high-frequency gain
* floor (gm1 RZ) above one, and the open-loop gain no longer crosses 0 dB.
XRZ1    d1n   zn    vss   rppd w=0.5u l=10u b=0
XRZ2    d1p   zp    vss   rppd w=0.5u l=10u b=0
XCC1    zn    outp  cap_cmim w=34u l=34u
XCC2    zp    outn  cap_cmim w=34u l=34u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* sense resistors, about 410 kohm each
* The bypass capacitors carry the output common mode to cms above the pole
* that the resistors make with the CMFB well.
XRS1    outp  cms   vss   rppd w=0.5u l=80u b=9
XRS2    outn  cms   vss   rppd w=0.5u l=80u b=9
XCB1    outp  cms   cap_cmim w=8u l=8u
XCB2    outn  cms   cap_cmim w=8u l=8u

* body-driven pair, gates at ground
* A rising output common mode raises the well of XMC1, which then carries
* less current into ncm, so the loads sink less and the second stage pulls
* the outputs down. XMC2 only steers the rest of the tail to ground.
XMCT    ctail ibias vdd   vdd   sg13_lv_pmos w=32u  l=2u ng=8
XMC1    ncm   vss   ctail cms   sg13_lv_pmos w=24u  l=2u ng=2
XMC2    vss   vss   ctail vcm   sg13_lv_pmos w=24u  l=2u ng=2
XDC1    cms   vss   cparasitic c=29f
XDC2    vcm   vss   cparasitic c=29f

* long-channel diode for the loads
* Half a load at the loads' density. Its area sets most of the output
* common-mode spread under mismatch, because each millivolt of its VT moves
* the output common mode by about 12 mV through the body-driven pair.
XMC3    ncm   ncm   vss   vss   sg13_lv_nmos w=16u l=4u ng=4

.ends ota
