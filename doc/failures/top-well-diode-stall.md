# Quantiser well diode stalls the modulator transient

The first whole-modulator run at zero input (`make dc_zero`, tt) stopped at
47.5 us with "Timestep too small", trouble named at the outer diode of the
ddnwpsub junction inside the quantiser's well estimate. The same netlist had
run to the end at +0.5 and -0.5 of full scale.

The well-to-substrate junction had been entered as the kit's isolbox with
its isolation node tied to the well, which leaves its ddnwpsub diode alone.
That diode carries a 500 kohm series resistance on a saturation current near
1e-16 A, an internal node that the integrator could not settle when a well
stepped at a clock edge. The junction is always reverse biased, because the
wells stay between 0.2 V and VDD - 0.2 V above the grounded substrate, so
only its capacitance matters to the loop.

The fix enters each input's well junction as the kit's parasitic capacitor at
the capacitance that ddnwpsub gives for the well area (16 fF at 0.45 V, from
an AC run of the diode between 0.2 V and 0.8 V). The leakage left out is under
1 pA at 85 C, against the 200 nA well-current row. The OTA and the bootstrapped
switch enter their well junctions the same way.

## Bootstrapped switch well estimate

The bench `wells`, which measures the kit's ddnwpsub diode at every well size
and bias held as a capacitance in the blocks, found the bootstrapped switch's
estimate 32% low: 6 fF entered, 8.7 fF to 8.9 fF from the diode at 1.5 V over
the three corners. The hand figure had left out most of the perimeter term.
The estimate is now 9 fF, and the bench holds every estimate within 25% of the
diode as the project row `well_estimates`.
