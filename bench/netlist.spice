* ==============================================================================
* netlist.spice   Every block of the modulator, for the top-level benches
* ==============================================================================

.include ../ip/ota.spice
.include ../ip/bias.spice
.include ../ip/quantiser.spice
.include ../ip/qlatch.spice
.include ../ip/clkgen.spice
.include ../ip/bootsw.spice
.include ../ip/dacsw.spice
.include ../ip/lshift.spice
.include ../ip/wires.spice
.include ../ip/integrator.spice
.include ../ip/ampwell.spice
