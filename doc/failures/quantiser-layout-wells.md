# Quantiser Input Well Estimate after Drawing

## 1 What Was Seen

The bench `wells` was rerun with the quantiser's diode set to the drawn input wells, two wells of 7.68 um x 2.97 um per input (`signoff sim signoff/ampwell.toml wells --corner tt`). It printed quant_ff = 28.8 fF against the 16 fF still entered for each input, an estimate error of 44% against the 25% of the row well_estimates.

## 2 Cause

The 16 fF came from the first-cut floorplan, two wells of about 5.6 um x 3.3 um per input. The drawn wells are larger, because each holds a 3 um x 3 um two-finger device, its n-well tie and the enclosures that the tie's buried layer needs.

The layout extraction does not carry the junction. Magic's extraction rules for the kit give the n-well no capacitance to the substrate, which was confirmed by extracting a bare 5 um and a 20 um square n-well with one tie: both gave only the tie's 0.05 fF to 0.07 fF. The estimate therefore stays where the quantiser is instantiated.

## 3 Fix

Each input well junction is entered as 29 fF of the kit's parasitic capacitance beside the quantiser instance, in the quantiser and qoffset benches and in the modulator top. The bench then gave 28.8 fF (tt), 28.3 fF (ss_cold) and 29.3 fF (ff_hot) for the diode at 0.45 V.
