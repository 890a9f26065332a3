* ==============================================================================
* testctl_verilator.spice   testctl in Verilator through d_cosim, for segments
* ==============================================================================

* The logic runs as its RTL in the bench wrapper testctl_segment, built by the
* Makefile into build/rtl. A Verilator model starts afresh on each load in
* one ngspice process, so the deck can run as a chain of segments, and the
* wrapper carries testctl's registers from one segment to the next through
* the register file named below. Each output carries one standard-cell input.

* Every input bridge has one threshold at half VDDD. A band between in_low
* and in_high hands X to d_cosim for any time point inside it, and a clock
* through such a bridge can be counted twice.
AIN  [clk rst_n test bit ready] [clk_l rst_n_l test_l bit_l ready_l]  logic_in
.model logic_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})

* The wrapper holds its outputs low until READY rises, because the shim
* reports an output again only where it has changed since the last segment.
* READY rises 10 ps into every segment: it follows the segment's own time,
* not the run's (no t0), and its node is driven, so a checkpoint of it at
* VDDD does not hold it high.
VREADY ready 0 pwl(0 0 10p {vddd})

* The first node of each vector is the top bit of the wrapper's port.
ACTL [clk_l rst_n_l test_l bit_l ready_l] [dout_l sdo_l tdone_l]  testctl_segment
.model testctl_segment d_cosim simulation="$ROOT/build/rtl/testctl_segment.so"

AOUT [dout_l sdo_l tdone_l] [dout sdo tdone]  logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)

* one sg13g2_stdcell input on each pin
CDOUT  dout  0 3f
CSDO   sdo   0 3f
CTDONE tdone 0 3f
CBIT   bit   0 3f
