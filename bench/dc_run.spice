* ==============================================================================
* dc_run.spice   288-clock run, bitstream table and power
* ==============================================================================

.options method=gear

* ngspice takes the step given to tran as the largest time step when no TMAX
* is set, and scales its smallest step from it. 10 ns lies above the
* circuit's own steps; 100 ns stopped runs with "Timestep too small".

.control
save v(dout) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vcm_s) i(vvcm) v(vrefp_s) i(vvrefp)
+ v(vrefn_s) i(vvrefn) v(inp_s) i(vinp) v(inn_s) i(vinn) v(clk_s) i(vclk) v(test_s) i(vtest)
tran 10n 113.1u

* bitstream for the ones density
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(dout)

* power over the 256 weighted clocks, only from a run that reached its end
let last = length(time) - 1
if time[last] < 112.6u
  echo "error: the transient stopped early, so no power is given"
else
  let supplied = -(v(vdd)*i(vvdd) + v(vddd)*i(vvddd) + v(vcm_s)*i(vvcm) + v(vrefp_s)*i(vvrefp) + v(vrefn_s)*i(vvrefn) + v(inp_s)*i(vinp) + v(inn_s)*i(vinn) + v(clk_s)*i(vclk) + v(test_s)*i(vtest))
  meas tran average avg supplied from=12.5u to=112.5u
  let power_uw = average*1e6
  print power_uw
end
.endc
