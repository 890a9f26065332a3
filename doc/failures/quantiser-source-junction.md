# Quantiser Source Junction at ff_hot

## 1 What Was Seen

With the input pair at W = L = 4u, the quantiser bench at ff_hot and a 0.2 V common mode (`signoff sim -j 2 signoff/ampwell.toml quantiser --corner ff_hot`, schematic) printed forward_mv = 370, against the 0.35 V target for any junction to an input n-well. The same run at tt printed 423 mV and at ss_cold 460 mV, where the target does not apply but the trend was the same.

## 2 Cause

The waveform showed the common source of the input pair settling at about 0.52 V once the decision was made. From then on the losing side carries the whole 4 uA tail, and a square device needs a large VSG with its gate at ground. The worst case was the decision before each 1 mV test, where the bench applies 50 mV and one well sits at 0.175 V. The drains were not the problem, because the winning drain is isolated and charges only to the common source.

## 3 Fix

The input devices were made W = 6u, L = 3u. The gate area, and so the offset share of the pair, stayed about the same, while the common source fell by about 70 mV. The same run then printed forward_mv = 280. A narrower device would give the drains more headroom during the decision, so W/L = 2 is the compromise between the two.
