* testmode: TEST high from power-up, +0.5 of full scale held at the pins

.include netlist.spice
.param fs=0.5
.param testlevel=1
.include modulator.spice

* A 1 Tohm shunt from every node keeps the nodes that float between phases
* solvable. At 1 pA per volt it moves a 2 pF plate by 0.1 uV in a phase.
.options method=gear rshunt=1e12

.control
save v(dout) v(sdo) v(tdone)
tran 100n 417.8125u
set wr_singlescale
set wr_vecnames
wrdata test.txt v(dout) v(sdo) v(tdone)
.endc

.end
