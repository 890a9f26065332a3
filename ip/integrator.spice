* ==============================================================================
* integrator.spice   Switched-capacitor integrator levels
* ==============================================================================

* ------------------------------------------------------------------------------
* Integrator 1: Cs1 2.0 pF, Cf1 6.0 pF, input and test switches
* ------------------------------------------------------------------------------

.subckt integ1 inp inn vcm outp outn p1 p2 p1di p1dib p1dt p1dtb p2d d db
+ vrefp vrefn vcmi ibias vdd vss

* sampling and test switches
XSIP  inp lpp p1di p1dib vdd vss   bootsw
XSIN  inn lpn p1di p1dib vdd vss   bootsw
XSTP  vcm lpp p1dt p1dtb vdd vss   bootsw
XSTN  vcm lpn p1dt p1dtb vdd vss   bootsw

* reference switches
XDAC  d db p2d vrefp vrefn lpp lpn vdd vss   dacsw

* sampling capacitors, top plate on the OTA side
XCSP  rpp lpp  cap_cmim w=36.46u l=36.46u
XCSN  rpn lpn  cap_cmim w=36.46u l=36.46u

* OTA-side switches, opened before the left plate
XMRP1 rpp p1 vcmi vss  sg13_lv_nmos w=2u l=0.13u
XMRN1 rpn p1 vcmi vss  sg13_lv_nmos w=2u l=0.13u
XMRP2 rpp p2 vgn  vss  sg13_lv_nmos w=2u l=0.13u
XMRN2 rpn p2 vgp  vss  sg13_lv_nmos w=2u l=0.13u

* feedback capacitors, bottom plate on the output
XCFP  vgn outp  cap_cmim w=63.19u l=63.19u
XCFN  vgp outn  cap_cmim w=63.19u l=63.19u

XOTA  vgp vgn outp outn vcm ibias vdd vss   ota

* wire loads
XWLP  lpp vss   wire_plate
XWLN  lpn vss   wire_plate
XWGP  vgp vss   wire_plate
XWGN  vgn vss   wire_plate
XWOP  outp vss  wire_output
XWON  outn vss  wire_output
.ends integ1

* ------------------------------------------------------------------------------
* Integrator 2: Cs2 0.25 pF, Cf2 0.5 pF
* ------------------------------------------------------------------------------

.subckt integ2 inp inn vcm outp outn p1 p2 p1d p1db p2d d db
+ vrefp vrefn vcmi ibias vdd vss

* sampling switches
XSIP  inp lpp p1d p1db vdd vss   bootsw
XSIN  inn lpn p1d p1db vdd vss   bootsw

* reference switches
XDAC  d db p2d vrefp vrefn lpp lpn vdd vss   dacsw

* sampling capacitors
XCSP  rpp lpp  cap_cmim w=12.86u l=12.86u
XCSN  rpn lpn  cap_cmim w=12.86u l=12.86u

* OTA-side switches
XMRP1 rpp p1 vcmi vss  sg13_lv_nmos w=1u l=0.13u
XMRN1 rpn p1 vcmi vss  sg13_lv_nmos w=1u l=0.13u
XMRP2 rpp p2 vgn  vss  sg13_lv_nmos w=1u l=0.13u
XMRN2 rpn p2 vgp  vss  sg13_lv_nmos w=1u l=0.13u

* feedback capacitors
XCFP  vgn outp  cap_cmim w=18.20u l=18.20u
XCFN  vgp outn  cap_cmim w=18.20u l=18.20u

XOTA  vgp vgn outp outn vcm ibias vdd vss   ota

* wire loads
XWLP  lpp vss   wire_plate
XWLN  lpn vss   wire_plate
XWGP  vgp vss   wire_plate
XWGN  vgn vss   wire_plate
XWOP  outp vss  wire_output
XWON  outn vss  wire_output
.ends integ2
