# Quantiser Offset of the First Cut

## 1 What Was Seen

The first cut of the quantiser passed every row of the quantiser bench at tt, ss_cold and ff_hot, but its offset in the qoffset bench (`signoff sim -j 2 signoff/ampwell.toml qoffset --corner tt --samples 30`, schematic) ran from -127 mV to +121 mV over the first 24 samples, a sigma near 50 mV against the 40 mV limit of the specification and the 15 mV design target. The run was stopped after 24 samples.

## 2 Cause

The input pair was large (W = 8u, L = 2u), so its own share was only about 4 mV. The rest came from the latch. A body-driven pair gives a transconductance of only about 0.17 of gm, so the outputs gain little differential voltage before the cross-coupled NMOS devices start to conduct, and any threshold mismatch in the latch reaches the input almost undivided. Each device's share was found by shifting its gate by 5 mV in a copy of the netlist and searching the trip point again. The shares were about 43 mV for the cross-coupled NMOS pair (W = 1u, L = 0.5u, sensitivity 5.6), 32 mV for the drain pass devices (W = 0.5u, L = 0.13u), 11 mV for the reset devices and 10 mV for the speed-up pair. The input devices also sat close to triode during the decision, because the outputs rose to about 0.35 V on the input current alone while the common source sat near 0.45 V, and that made the pass devices matter.

## 3 Fix

The speed-up source now runs through both phases, so the speed-up pair is already biased when rst falls and regenerates from the start, not after its common source has charged up. The input devices were made narrower for their area (W = 6u, L = 3u), which lifts the common source and keeps the input drains in saturation while the outputs rise. The cross-coupled NMOS pair went to W = L = 3u, the speed-up pair to W = 4u, L = 2u, and the reset and pass devices to W = 1u, L = 0.5u. By the same gate-shift method the input pair, the cross-coupled NMOS pair and the speed-up pair now contribute about 4 mV each, and the reset devices about 1 mV. The same qoffset run then gave an offset sigma of 7.9 mV over 30 samples at tt (from -15.9 mV to +14.9 mV).

The larger latch costs speed. The slowest 1 mV decision rose from 27 ns to 67 ns at ff_hot and to 53 ns at ss_cold, both at a 0.2 V common mode, which is inside the 150 ns limit of the specification but 3 ns over the 50 ns design target at ss_cold.
