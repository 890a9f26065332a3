# OTA Failure Notes

## 1 DC Gain Short of 60 dB

The first cut had plain NMOS current-source loads (16 um / 3 um) and a 20 um / 0.5 um second-stage driver. Its DC gain, from a resistive-feedback sweep of the schematic at tt in plain ngspice, was 53.8 dB at mid-swing and 51.9 dB at VCM ± 0.28 V.

The cause is the output conductance of the sg13_lv NMOS devices at the low VDS that a 0.85 V rail leaves. Their Early voltage stays between 1.5 V and 3.7 V even at 8 um length, so both stages were limited by their NMOS devices and not by the PMOS devices.

The fix was a small cross-coupled NMOS pair on the first-stage outputs, carrying about 1.5% of the load current, together with 1 um input and driver lengths and 2 um PMOS mirrors. The gain of OTA 1 over its swing became 71.8 dB at tt, 64.9 dB at ss_cold and 62.0 dB at ff_hot in the ota_loop bench. OTA 2 runs at 3/5 of the current and reaches 58.1 dB at ff_hot, which is below the 60 dB target.

A trial with the second-stage driver narrowed to 16 um raised the cross-coupled share by half. The DC gain sweep then failed to evaluate at every corner and the output common mode moved 26 mV to 32 mV off VCM, so the trial was dropped and the ratio is now noted beside the devices.

## 2 Output Common Mode off VCM

With the body-driven CMFB pair at 8 um / 2 um, the output common mode sat 42 mV below VCM at tt. The pair device whose well is the sensed level had only 0.12 V across it, so it was close to triode and needed a lower well for the same current. A narrower pair (2 um / 4 um) raised its source but cut its body transconductance to 1.3 µS per µA of drain current, so the few percent of ratio error between the loads and their diode gave errors of -58 mV at ss_cold and -81 mV at ff_hot.

The fix was a wide pair (12 um / 2 um) in weak inversion, a 24 um second-stage driver that lifts the first-stage outputs closer to the diode voltage, and a diode width of 3.9 um, trimmed from the nominal 4 um. The ota_loop bench gives errors between -9.6 mV and +12.6 mV at the three corners. Across 30 mismatch samples the common-mode error still has a sigma near 14 mV (ota_offset bench), because the ratio error is multiplied by the inverse of that body transconductance.

## 3 Common-Mode Return Ratio Starting at 180 deg

The first reading of the common-mode margin, by Blackman's formula at the CMFB gate node ncm, gave 425 deg for three of the four copies. With ncm held, the outer common-mode path (output, Cf, input pair, tail conductance, first stage) is a positive loop whose gain is above one at low frequency, so the phase of the return ratio starts near 180 deg and the unwrapped phase at crossover is 360 deg high. The margins are now read modulo 360 (63 deg to 68 deg).

A transient of the same four loaded copies at tt, with a 2 µA common-mode current pulse of 50 ns into both outputs, settles back to the operating point in about 400 ns with an undershoot near 18% of the peak. This agrees with the margin and shows that the common-mode loop is stable. The common-mode crossover is only 1.1 MHz to 1.6 MHz.

## 4 Operating Point of the Loop Bench

The first ota_loop deck held four loop copies with the virtual grounds tied to VCMI through 1 Gohm and two separate resistive-feedback copies for the gain sweep. Its operating point failed ("timestep too small") at tt, although each part converged alone. With the extra copies removed, the same failure came back at ff_hot.

The loop copies had no DC differential feedback, and Newton iteration from zero over six high-gain copies did not converge. The fix was a 1 Gohm feedback network on every loop copy (output to the opposite virtual ground, and to 2 VCMI - VCM), which also serves the gain sweep, and a .nodeset at the expected levels of each copy.

## 5 Well Junctions

The kit's ddnwpsub diode, which models an n-well to substrate junction, is rejected by signoff as a device of a cell. The three wells that carry signals (the input pair's common source and the two CMFB wells) are therefore estimated with the kit's parasitic capacitor at the capacitance that ddnwpsub gives for the drawn well size at about 0.5 V (59 fF and 25 fF). Their leakage, about 2 pA, is not modelled.
