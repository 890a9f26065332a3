* ==============================================================================
* dc_run.spice   288-clock run, bitstream table and power
* ==============================================================================

* A 1 Tohm shunt from every node keeps the nodes that float between phases
* solvable. At 1 pA per volt it moves a 2 pF plate by 0.1 uV in a phase.
.options method=gear rshunt=1e12

* The step given to tran is only a print interval well above the circuit's
* own steps, because ngspice caps the time step at it when no TMAX is set.

.control
save v(dout) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vcm_s) i(vvcm) v(vrefp_s) i(vvrefp)
+ v(vrefn_s) i(vvrefn) v(inp_s) i(vinp) v(inn_s) i(vinn) v(clk_s) i(vclk) v(test_s) i(vtest)
tran 100n 113.1u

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
