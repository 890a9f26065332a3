* ==============================================================================
* dc_run.spice   288-clock run, bitstream and supply table
* ==============================================================================

.options method=gear

* ngspice takes the step given to tran as the largest time step when no TMAX
* is set, and scales its smallest step from it. 10 ns lies above the
* circuit's own steps; 100 ns stopped runs with "Timestep too small".
* ampwell.post joins the segments' tables, takes the bit for the ones
* density, compares DOUT with it and averages the power from every source
* over whole cycles.

.control
let tstop = 113.1u
set keep = ( v(dout) v(bit) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vcm_s) i(vvcm) v(vrefp_s) i(vvrefp) v(vrefn_s) i(vvrefn) v(inp_s) i(vinp) v(inn_s) i(vinn) v(clk_s) i(vclk) v(test_s) i(vtest) )
.endc

.include segments.spice
