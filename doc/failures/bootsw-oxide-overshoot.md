# Bootstrapped Switch Gate-Oxide Overshoot

The first bootstrapped switch had a 4 um main device, a 150 fF bootstrap capacitor and a 2 um top-plate switch (Xtop). In the switches bench at tt, with each Cs1 plate left at the far reference by a dacsw instance, the largest gate-oxide voltage was 0.947 V for an input at 0.73 V through 1 kohm and 0.978 V for a test switch sampling VCM, against the VDD limit of 0.9 V. The settled gate-to-input voltage was only 0.80 V to 0.83 V.

The excess was gate to output of the main device during the first nanoseconds of the on phase. The gate reached its full level within about 1 ns, while the plate was still tens of millivolts to a quarter of a volt away from the input, so the gate-to-output voltage was the bootstrap voltage plus that step.

The fix was a long and narrow Xtop (0.3 um / 1 um), so that the gate rises over about 10 ns, and a main device twice as wide (8 um, with a 250 fF capacitor), so that the output follows the input closely while the gate rises. The gate-to-output overshoot fell to 0.80 V to 0.84 V at ss_cold and tt.

A smaller excess remains at ss_cold. When Xtop starts to charge the gate, the bottom plate has just been released and floats for a moment, so it dips below ground and Xstart sees ck against a negative source. A wider Xinput (4 um) catches the plate sooner and reduced the dip from 47 mV to 24 mV, which leaves 0.89 V at VDD 0.85 V. The clock generator takes every ckb from its own ck, so that ckb lags ck on both edges and the bottom plate is held while the gate starts to rise. The turn-off edges add about 2 mV above VDD at tt and ff_hot.

The oxide limit is the 1.2 V rating of the kit's sg13_lv devices, not VDD (Ampwell Architecture, section 5). The figure above left out the gate-to-bulk voltage, which the note on the bootstrapped switch gate-to-bulk voltage covers together with the present figures.
