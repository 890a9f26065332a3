* testmode: TEST high from power-up, +0.5 of full scale held at the pins

.include netlist.spice
.param fs=0.5
.param testlevel=1
.include modulator.spice
.include testctl_verilator.spice

.options method=gear

* 1068 clocks as a chain of segments (segments.spice), with testctl's
* registers carried from each checkpoint to the next in the wrapper's
* register file. ampwell.post joins the segments, samples DOUT, SDO and
* TDONE a quarter period after each rising CLK edge, decodes the shifted
* code and counts the bits that testctl saw.

.control
let tstop = 417.8125u
set keep = ( v(dout) v(sdo) v(tdone) )
set carry = testctl_registers.txt
.endc

.include segments.spice

.end
