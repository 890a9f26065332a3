* speed: 20 clocks of the whole modulator at zero input, for CPU time

.include netlist.spice
.param fs=0
.param testlevel=0
.include modulator.spice

* A 1 Tohm shunt from every node keeps the nodes that float between phases
* solvable. At 1 pA per volt it moves a 2 pF plate by 0.1 uV in a phase.
.options method=gear rshunt=1e12

.control
save v(dout)
tran 100n 7.8125u
.endc

.end
