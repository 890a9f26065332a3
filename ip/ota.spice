* ==============================================================================
* ota.spice   Two-stage Miller OTA with body-driven CMFB
* ==============================================================================

.subckt ota inp inn outp outn vcm ibias vdd vss

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------

* Every PMOS mirror device has l = 2u and 4 um fingers, so the tail and the
* second-stage loads run at 4 times the reference and the CMFB tail at 1 time.
* The low density keeps the loads out of triode at VCM + 0.28 V on 0.85 V.
XMREF   ibias ibias vdd   vdd   sg13_lv_pmos w=16u  l=2u ng=4
XMTAIL  tail  ibias vdd   vdd   sg13_lv_pmos w=64u  l=2u ng=16

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* input pair, wells on the common source
* Sized for offset (0.3 mV sigma of VT per device) and for weak inversion,
* which keeps VSG near 0.45 V so the tail has 0.29 V at ss_cold.
XM1     d1n   inp   tail  tail  sg13_lv_pmos w=60u  l=1u ng=12
XM2     d1p   inn   tail  tail  sg13_lv_pmos w=60u  l=1u ng=12
* Well-to-substrate junctions are estimates entered as the kit's parasitic
* capacitor, from ddnwpsub at the drawn well size (40 x 8 um here, 14 x 6 um
* for each CMFB well), because signoff does not accept ddnwpsub in a cell.
XDTAIL  tail  vss   cparasitic c=59f

* CMFB-controlled loads
* Large area because their VT mismatch is referred to the input by gm3/gm1.
XM3     d1n   ncm   vss   vss   sg13_lv_nmos w=16u  l=4u ng=4
XM4     d1p   ncm   vss   vss   sg13_lv_nmos w=16u  l=4u ng=4

* cross-coupled gain boost
* Carries about 1.5% of the load current, which cancels a little over half
* of the output conductance of the first stage. It tracks the second stage
* because it shares its length and gate voltage. Keep its ratio to XM5,
* because a larger share brings the first stage close to negative
* conductance, where it would latch.
XM3X    d1n   d1p   vss   vss   sg13_lv_nmos w=0.5u l=1u
XM4X    d1p   d1n   vss   vss   sg13_lv_nmos w=0.5u l=1u

* ------------------------------------------------------------------------------
* Second stage and compensation
* ------------------------------------------------------------------------------

* Width sets VGS near 0.27 V at tt, which keeps the pair VSD above 0.2 V at
* every corner and the load VDS as high as that allows.
XM5     outp  d1n   vss   vss   sg13_lv_nmos w=24u  l=1u ng=4
XM6     outn  d1p   vss   vss   sg13_lv_nmos w=24u  l=1u ng=4
XM7     outp  ibias vdd   vdd   sg13_lv_pmos w=64u  l=2u ng=16
XM8     outn  ibias vdd   vdd   sg13_lv_pmos w=64u  l=2u ng=16

* Miller capacitors with nulling resistors near 1/gm5
XRZ1    d1n   zn    vss   rppd w=0.5u l=8u b=0
XRZ2    d1p   zp    vss   rppd w=0.5u l=8u b=0
XCC1    zn    outp  cap_cmim w=28u l=28u
XCC2    zp    outn  cap_cmim w=28u l=28u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* sense resistors, about 210 kohm each
XRS1    outp  cms   vss   rppd w=0.5u l=40u b=9
XRS2    outn  cms   vss   rppd w=0.5u l=40u b=9

* body-driven pair, gates at ground
* A rising output common mode raises the well of XMC1, which then carries
* less current into ncm, so the loads sink less and the second stage pulls
* the outputs down. XMC2 only steers the rest of the tail to ground.
XMCT    ctail ibias vdd   vdd   sg13_lv_pmos w=16u  l=2u ng=4
XMC1    ncm   vss   ctail cms   sg13_lv_pmos w=12u  l=2u
XMC2    vss   vss   ctail vcm   sg13_lv_pmos w=12u  l=2u
XDC1    cms   vss   cparasitic c=25f
XDC2    vcm   vss   cparasitic c=25f

* long-channel diode for the loads
* Width is 3.9/16 of the loads rather than 1/4 to centre the output common
* mode, because the loads see a lower VDS than the diode and XMC1 sits near
* the edge of saturation while XMC2 does not.
XMC3    ncm   ncm   vss   vss   sg13_lv_nmos w=3.9u l=4u

.ends ota
