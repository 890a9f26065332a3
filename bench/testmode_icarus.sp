* testmode_icarus: TEST high from power-up, +0.5 of full scale, testctl in Icarus

* The deck that CI runs for the test-mode rows. It is one transient, because
* Icarus cannot start a second simulation in one ngspice process, so it
* stops where ngspice stops (failure note on the modulator transient
* stopping with NaN). bench/testmode.sp reaches TDONE as a chain of
* segments with testctl through Verilator, at about 60 CPU-minutes, which
* CI's time does not hold; make testmode-full runs it.

.include netlist.spice
.param fs=0.5
.param testlevel=1
.include modulator.spice
.include testctl.spice

.options method=gear

.control
set num_threads=1
save v(dout) v(sdo) v(tdone)
tran 10n 417.8125u
set wr_singlescale
set wr_vecnames
wrdata test.txt v(dout) v(sdo) v(tdone)
.endc

.end
