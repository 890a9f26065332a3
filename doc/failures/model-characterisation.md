# Model Characterisation Failure Notes

## 1 OTA 1 Noise Read High Below a Few kHz

The first noise deck of the model bench ran .noise on OTA 1 in its phase-1
integrator feedback as the ota_offset bench holds it, with the summing nodes
held at DC by 1 Gohm resistors. It gave an in-band input noise of 25.0 µV at
tt, and 31.8 µV at ff_hot once those resistors were made silent. The input
noise density fell as f^-0.8 to f^-0.9 between 100 Hz and 3 kHz, steeper than
the flicker noise of the input pair (runs of `model/decks/ota.sp` in plain
ngspice, schematic blocks).

The cause was noise current into the floating summing nodes. First the
thermal noise of the 1 Gohm resistors, and then, with them silent, the
leakage noise of the OTA's gates and the switch junctions, both integrate
on Cf, so .noise reads them as an input voltage rising with 1/f. The
switched loop takes such a current as charge per clock, which refers to the
input as i T / Cs1, far below that reading in the band.

The noise copy now holds its summing nodes with silent 100 kohm resistors
from the outputs and to the base level, so the run gives the OTA's input
voltage noise alone. Its density falls as 1/f, and the estimate became
12.1 µV at tt and 13.0 µV at ff_hot, with the OTA's input pair of that time
(the OTA failure note, section 10, gives the later resize). Summing-node
current noise is left out of the model.

## 2 Slew Rate Read From the Wrong Part of the Step

The slew rate was first read from 30% to 70% of the output step measured
from its level before the step, which gave 12.6 V/µs for OTA 1 at tt. A later
reading, the steepest 10 ns of the step, gave 20.3 V/µs for an OTA with ten
times the Miller capacitance, whose output had covered only three quarters
of its step 175 ns after it (runs of `model/decks/ota.sp`, schematic, tt).

The step of the sampling plates first throws the outputs the other way, by
1.2 to 1.4 times the step through Cs1 and Cf1 (0.3 to 0.4 times for
integrator 2). The fast recovery just after the throw is the second stage
settling and not the slew. The OTA then slews over 2.2 to 2.4 times the net
step.

The slew rate is now read from 30% to 70% of the path from the thrown level
to the settled level, and the model throws each integrator's output by the
measured share of its step before it slews and settles. This gives 17.7 V/µs
for OTA 1 at tt and 4.8 V/µs with ten times the Miller capacitance.
