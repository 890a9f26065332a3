* speed_rtl: 20 clocks of the whole modulator at zero input, testctl as RTL

.include netlist.spice
.param fs=0
.param testlevel=0
.include modulator.spice
.include testctl.spice

.options method=gear

.control
set num_threads=1
save v(dout)
tran 10n 7.8125u
rusage all
.endc

.end
