* speed: 20 clocks of the whole modulator at zero input, with the bit path

.include netlist.spice
.param fs=0
.param testlevel=0
.include modulator.spice
.include bitreg.spice

.options method=gear

* Like the DC decks, it runs as a chain of segments (bench/segments.spice),
* because with the .ic start it stops 3.17 us in, as dc_zero does; its cost
* counts the stopped segment and its rerun.
.control
let tstop = 7.8125u
set keep = ( v(dout) )
.endc

.include segments.spice

.end
