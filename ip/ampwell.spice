* ==============================================================================
* ampwell.spice   Second-order delta-sigma modulator, analog top
* ==============================================================================

.subckt ampwell inp inn vcm vrefp vrefn ibias clk test bit vdd vddd vss

* ------------------------------------------------------------------------------
* Bias and clocks
* ------------------------------------------------------------------------------

XBIAS ibias iota1 iota2 iquant vcmi vdd vss   bias

XCLK  clk test p1 p1d p1db p1di p1dib p1dt p1dtb p2 p2d p2db rst vdd vss   clkgen

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

XINT1 inp inn vcm x1p x1n p1 p2 p1di p1dib p1dt p1dtb p2d d db
+     vrefp vrefn vcmi iota1 vdd vss   integ1

XINT2 x1p x1n vcm x2p x2n p1 p2 p1d p1db p2d d db
+     vrefp vrefn vcmi iota2 vdd vss   integ2

* quantiser wells on the second integrator's outputs
XQ    x2p x2n rst setp setn iquant vdd vss   quantiser
XWQP  x2p vss   cparasitic c=29f
XWQN  x2n vss   cparasitic c=29f
XSR   setp setn d db vdd vss   qlatch

* ------------------------------------------------------------------------------
* Bit to the logic rail
* ------------------------------------------------------------------------------

XLS   d db bit vdd vddd vss   lshift

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XWP1  p1 vss     wire_clock
XWP2  p2 vss     wire_clock
XWP1D p1d vss    wire_phase
XWP1I p1di vss   wire_phase
XWP1T p1dt vss   wire_phase
XWP2D p2d vss    wire_phase
XWP1DB p1db vss  wire_phase
XWP1IB p1dib vss wire_phase
XWP1TB p1dtb vss wire_phase
XWP2DB p2db vss  wire_phase
XWRST rst vss    wire_phase
XWD   d vss      wire_bit
XWDB  db vss     wire_bit
XWVCM vcm vss    wire_reference
XWVCI vcmi vss   wire_reference
XWRP  vrefp vss  wire_reference
XWRN  vrefn vss  wire_reference
.ends ampwell
