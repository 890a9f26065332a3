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

* The flip-flops' nodes carry under 1 fC, below ngspice's default chgtol of
* 1e-14 C, so its truncation-error control does not see them switch. Steps of
* about 2 ns across a quantiser decision then let the Newton solution land in
* the flip-flops' other stable state: DOUT fell with CLK high and bit_c
* unchanged, 4 times in 70 clocks of dc_pos at ss_cold (failure note on false
* flip-flop flips). With chgtol 1e-16 no such flip was found; it costs about
* 70% more time per clock. It tightens the step control only, for every node.
.options chgtol=1e-16

* reset is asserted and CLK is high at the operating point
.nodeset v(clk_n)=0 v(bit_c)=0 v(bit_cn)={vddd} v(dout)=0 v(dout_n)={vddd}

* one sg13g2_stdcell input on each output
CDOUT  dout  0 3f
CBIT   bit   0 3f
