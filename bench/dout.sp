* dout: whole modulator at a DC input given by --at fs=..., DOUT held to the decision

.include netlist.spice
.param testlevel=0
.include modulator.spice
.include bitreg.spice

* The bit-path flip-flops' nodes carry under 1 fC. With ngspice's default
* charge tolerance a long step across a quantiser decision can leave one in
* its other state with no clock edge (failure note on false flip-flop
* flips); 1e-16 C is the coarsest tolerance at which those flips went, at
* about twice the Newton iterations, so this deck runs outside CI.
.options method=gear chgtol=1e-16

.control
let tstop = 113.1u
set keep = ( v(dout) v(bit) v(xdut.setp) v(xdut.setn) v(xdut.d) v(vdd) )
.endc

.include segments.spice

.end
