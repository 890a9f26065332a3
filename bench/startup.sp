* startup: supplies, references and bias ramp together in 1 us, clock running

.include netlist.spice
.param period=390.625n
.param half={period/2}
.param ramp=1u

XDUT inp inn vcm vrefp vrefn ibias clk test bit vdd vddd 0   ampwell

* ------------------------------------------------------------------------------
* Ramped supplies, references and bias
* ------------------------------------------------------------------------------

VVDD   vdd     0  pwl(0 0 {ramp} {vdd})
VVDDD  vddd    0  pwl(0 0 {ramp} {vddd})
VVCM   vcm_s   0  pwl(0 0 {ramp} {vdd/2})
RVCM   vcm_s   vcm    100
CVCM   vcm     0      1n
VVREFP vrefp_s 0  pwl(0 0 {ramp} {vdd/2 + 0.25})
RVREFP vrefp_s vrefp  100
CVREFP vrefp   0      1n
VVREFN vrefn_s 0  pwl(0 0 {ramp} {vdd/2 - 0.25})
RVREFN vrefn_s vrefn  100
CVREFN vrefn   0      1n
IBIAS  vdd     ibias  pwl(0 0 {ramp} 10u)
RBIAS  vdd     ibias  10meg

* inputs at VCM through 1 kohm
RINP   vcm     inp    1k
RINN   vcm     inn    1k

* clock, test low
VCLK   clk_s   0  pulse({vddd} 0 {half} 1n 1n {half - 1n} {period})
RCLK   clk_s   clk    50
RTEST  test    0      50
VRSTN  rst_n   0  pwl(0 0 {ramp} 0 {ramp + 1n} {vddd})

.include bitreg.spice

.options method=gear

.control
save v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 10n 30u
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2 - v(vcm)
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2 - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata cm.txt cm1 cm2
.endc

.end
