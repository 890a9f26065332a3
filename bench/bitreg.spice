* ==============================================================================
* bitreg.spice   testctl bit path in kit standard cells
* ==============================================================================

* With TEST low only testctl's bit path acts: the bit is captured on the
* falling CLK edge and moved to DOUT on the rising edge. These decks carry
* that path as the sg13g2_stdcell flip-flops it maps to, on VDDD, because
* any event-driven device on the analog matrix doubles the accepted time
* points. The test-mode deck runs the whole RTL instead (testctl.spice).

XCLKN  clk_n  clk    vddd 0        sg13g2_inv_1
XCAPT  bit_c  bit_cn clk_n bit rst_n vddd 0   sg13g2_dfrbp_1
XOUT   dout   dout_n clk  bit_c rst_n vddd 0  sg13g2_dfrbp_1

* The flip-flops' nodes carry under 1 fC, below ngspice's chgtol, and a long
* step across a quantiser decision can leave one in its other state with no
* clock edge (failure note on false flip-flop flips). The DC decks therefore
* read the decision at bit, where the capture flip-flop samples it, and count
* the clocks in which DOUT differs from it.

* reset is asserted and CLK is high at the operating point
.nodeset v(clk_n)=0 v(bit_c)=0 v(bit_cn)={vddd} v(dout)=0 v(dout_n)={vddd}

* one sg13g2_stdcell input on each output
CDOUT  dout  0 3f
CBIT   bit   0 3f
