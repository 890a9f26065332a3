* dc_neg: whole modulator at -0.5 of full scale, 288 clocks

.include netlist.spice
.param fs=-0.5
.param testlevel=0
.include modulator.spice
.include bitreg.spice
.include dc_run.spice

.end
