# Quantiser Latch on the Extracted Layout at ss_cold

## 1 What Was Seen

The first full run of `signoff run signoff/quantiser.toml -j 2` on the extracted layout passed DRC and LVS, and the resolve row at every corner but one. At ss_cold with a 0.2 V common mode the quantiser bench gave no value, because for both decisions 1 mV below the trip point the winning output never crossed VDD/2 in the 190 ns window. The other eight runs gave 40 ns to 76 ns.

The waveform of a zero-input decision showed both outputs rising to about 0.375 V after rst fell and staying there, 3 mV to 11 mV apart, for the whole window. The schematic left the same plateau after about 87 ns and resolved. At that plateau the input drains sat within about 50 mV of the common source, so the input devices were in triode.

## 2 Cause

The cross-coupled NMOS pair was drawn as a common-centroid quad of four halves, each W = 1.5 um, L = 3 um, where the schematic had one W = 3 um device per side. In the kit's model a 1.5 um finger carries about 14% less current than half of a 3 um finger at the plateau (2.18 uA against 2.54 uA at VGS = VDS = 0.375 V, ss, 0 C). The weaker pair lifts the balanced output level until it sinks the input and speed-up currents, which pushes the input devices further into triode. Their low resistance then loads the outputs through the pass devices, and at ss_cold the loop gain of the latch at the balanced point fell below one, so a small input was only amplified and never regenerated.

The drawn parasitics were not the cause. The same extracted netlist without any wiring capacitance failed to resolve even 2 mV, and the schematic with its latch devices split into 1.5 um halves failed the same way, while splitting the speed-up pair into its 2 um halves changed nothing.

## 3 Fix

Each latch half is now W = 3 um, L = 3 um, so each side is 6 um wide, and the schematic lists the four halves as drawn (and the speed-up pair's four halves). The stronger pair holds the plateau lower and keeps the input devices in saturation. On the schematic at ss_cold and a 0.2 V common mode a 2 mV decision now takes 40 ns instead of 52 ns and a zero-input decision 55 ns instead of 87 ns; on the extracted layout the zero-input decision takes 60 ns. The larger gate area also lowers the latch's share of the offset.

The next `signoff run signoff/quantiser.toml -j 2` passed. The slowest 1 mV decision on the extracted layout, always at a 0.2 V common mode, is 51.2 ns at tt, 46.0 ns at ss_cold and 82.8 ns at ff_hot, against 76.4 ns at ff_hot before the change, because the larger gates load the outputs where the latch is already strong.
