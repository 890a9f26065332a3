* speed_analog: 20 clocks of the analog blocks alone at zero input

.include netlist.spice
.param fs=0
.param testlevel=0
.include modulator.spice

* one sg13g2_stdcell input on the bit
CBIT   bit   0 3f

.options method=gear

.control
set num_threads=1
save v(bit)
tran 10n 7.8125u
rusage all
.endc

.end
