* ==============================================================================
* modulator.spice   Sources and loads around the whole modulator
* ==============================================================================

.param period=390.625n

* CLK high time over the period
.param duty=0.5

* Time at which the deck starts. A run continued from a checkpoint
* (ampwell.restart) sets it, and every timed source below is shifted by it;
* a pulse with a negative delay starts inside its cycle.
.param t0=0

XDUT inp inn vcm vrefp vrefn ibias clk test bit vdd vddd 0   ampwell

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

VVDD   vdd     0  {vdd}
VVDDD  vddd    0  {vddd}

VVCM   vcm_s   0  {vdd/2}
RVCM   vcm_s   vcm    100
CVCM   vcm     0      1n
VVREFP vrefp_s 0  {vdd/2 + 0.25}
RVREFP vrefp_s vrefp  100
CVREFP vrefp   0      1n
VVREFN vrefn_s 0  {vdd/2 - 0.25}
RVREFN vrefn_s vrefn  100
CVREFN vrefn   0      1n

* 10 uA from VDD, so that VVDD carries its power
IBIAS  vdd     ibias  10u
RBIAS  vdd     ibias  10meg

* ------------------------------------------------------------------------------
* Input, each side full scale / 4 per unit of fs, through 1 kohm
* ------------------------------------------------------------------------------

VINP   inp_s   0  {vdd/2 + fs*0.25}
RINP   inp_s   inp    1k
VINN   inn_s   0  {vdd/2 - fs*0.25}
RINN   inn_s   inn    1k

* ------------------------------------------------------------------------------
* Clock, test and reset through 50 ohm, 1 ns edges, CLK high at zero
* ------------------------------------------------------------------------------

VCLK   clk_s   0  pulse({vddd} 0 {duty*period - t0} 1n 1n {(1 - duty)*period - 1n} {period})
RCLK   clk_s   clk    50
VTEST  test_s  0  {testlevel*vddd}
RTEST  test_s  test   50
VRSTN  rst_n   0  pulse(0 {vddd} {1.25*period - t0} 1n 1n 1 2)

* ------------------------------------------------------------------------------
* Starting state
* ------------------------------------------------------------------------------

* The summing nodes of both integrators have no DC path: in either phase they
* see only capacitor plates, open switches and the OTA gates. At DC the input
* pairs' gate leakage carries them up to the tails, the pairs turn off and the
* OTA outputs sit at VDD: with node sets alone, the operating point at tt had
* both integrators' outputs at VDD and D and DB both at 0.58 V, and at ss_cold
* every method of the operating point failed (sign-off run of commit 2e090b7).
* The .ic lines start them at 0.1 V, the level of VCMI from the bias block
* (0.092 V to 0.111 V over the corners), so each OTA starts in its working
* region with equal charge on its two feedback capacitors. They hold only at
* the operating point, and the loop takes up the small difference from VCMI.
.ic v(xdut.xint1.vgp)=0.1 v(xdut.xint1.vgn)=0.1 v(xdut.xint2.vgp)=0.1 v(xdut.xint2.vgn)=0.1

* CLK starts high, so the quantiser is deciding at the operating point, with
* its inputs exactly equal. The decision D = 1 is held at the operating point,
* or its latch and the set-reset latch start metastable (D and DB both near
* 0.6 V at tt).
.ic v(xdut.setp)={vdd} v(xdut.setn)=0 v(xdut.xsr.qb)=0 v(xdut.xsr.q)={vdd}
.ic v(xdut.d)={vdd} v(xdut.db)=0 v(xdut.xq.gp)=0 v(xdut.xq.gn)={vdd}
.nodeset v(xdut.x1p)={vdd/2} v(xdut.x1n)={vdd/2} v(xdut.x2p)={vdd/2} v(xdut.x2n)={vdd/2}
