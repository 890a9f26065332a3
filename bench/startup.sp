* startup: supplies, references and bias ramp together in 1 us, clock running

.include netlist.spice
.param period=390.625n
.param half={period/2}
.param ramp=1u

* Time at which the deck starts; a run continued from a checkpoint
* (ampwell.restart) sets it, and every timed source is shifted by it.
.param t0=0

XDUT inp inn vcm vrefp vrefn ibias clk test bit vdd vddd 0   ampwell

* ------------------------------------------------------------------------------
* Ramped supplies, references and bias
* ------------------------------------------------------------------------------

VVDD   vdd     0  pulse(0 {vdd} {-t0} {ramp} 1n 1 2)
VVDDD  vddd    0  pulse(0 {vddd} {-t0} {ramp} 1n 1 2)
VVCM   vcm_s   0  pulse(0 {vdd/2} {-t0} {ramp} 1n 1 2)
RVCM   vcm_s   vcm    100
CVCM   vcm     0      1n
VVREFP vrefp_s 0  pulse(0 {vdd/2 + 0.25} {-t0} {ramp} 1n 1 2)
RVREFP vrefp_s vrefp  100
CVREFP vrefp   0      1n
VVREFN vrefn_s 0  pulse(0 {vdd/2 - 0.25} {-t0} {ramp} 1n 1 2)
RVREFN vrefn_s vrefn  100
CVREFN vrefn   0      1n
IBIAS  vdd     ibias  pulse(0 10u {-t0} {ramp} 1n 1 2)
RBIAS  vdd     ibias  10meg

* inputs at VCM through 1 kohm
RINP   vcm     inp    1k
RINN   vcm     inn    1k

* clock, test low
VCLK   clk_s   0  pulse({vddd} 0 {half - t0} 1n 1n {half - 1n} {period})
RCLK   clk_s   clk    50
RTEST  test    0      50
VRSTN  rst_n   0  pulse(0 {vddd} {ramp - t0} 1n 1n 1 2)

.include bitreg.spice

.options method=gear

* ampwell.post joins the segments and takes both output common modes.
.control
let tstop = 30u
set keep = ( v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) )
.endc

.include segments.spice

.end
