* duty: whole modulator at a DC input and CLK duty given by --at fs=... duty=..., 288 clocks

.include netlist.spice
.param testlevel=0
.include modulator.spice
.include bitreg.spice
.include dc_run.spice

.end
