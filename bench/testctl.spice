* ==============================================================================
* testctl.spice   testctl RTL in Icarus through d_cosim
* ==============================================================================

* The logic runs as its RTL, built by the Makefile into build/rtl, and each
* output carries one standard-cell input.

* Every input bridge has one threshold at half VDDD. A band between in_low
* and in_high hands X to Icarus for any time point inside it, and Icarus
* counts 0 to X and X to 1 as two rising CLK edges.
AIN  [clk rst_n test bit] [clk_l rst_n_l test_l bit_l]  logic_in
.model logic_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})

ACTL [clk_l rst_n_l test_l bit_l] [dout_l sdo_l tdone_l]  testctl_rtl
.model testctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/testctl.vvp"]

AOUT [dout_l sdo_l tdone_l] [dout sdo tdone]  logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)

* one sg13g2_stdcell input on each pin
CDOUT  dout  0 3f
CSDO   sdo   0 3f
CTDONE tdone 0 3f
CBIT   bit   0 3f
