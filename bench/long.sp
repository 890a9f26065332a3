* long: 4096 clocks of the whole modulator at zero input, with the bit path

.include netlist.spice
.param fs=0
.param testlevel=0
.include modulator.spice
.include bitreg.spice

.options method=gear

* ampwell.post joins the segments and prints the clocks reached.
.control
let tstop = 1600.25u
set keep = ( v(dout) )
.endc

.include segments.spice

.end
