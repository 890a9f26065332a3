* testmode: TEST high from power-up, +0.5 of full scale held at the pins

.include netlist.spice
.param fs=0.5
.param testlevel=1
.include modulator.spice
.include testctl.spice

.options method=gear

.control
save v(dout) v(sdo) v(tdone)
tran 10n 417.8125u
set wr_singlescale
set wr_vecnames
wrdata test.txt v(dout) v(sdo) v(tdone)
.endc

.end
