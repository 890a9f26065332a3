* sweep: whole modulator at a DC input given by --at fs=..., 288 clocks

.include netlist.spice
.param testlevel=0
.include modulator.spice
.include bitreg.spice
.include dc_run.spice

.end
