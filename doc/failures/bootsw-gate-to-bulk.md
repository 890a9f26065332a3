# Bootstrapped Switch Gate-to-Bulk Voltage

The switches bench counts each gate of the bootstrapped switch against its source, drain and bulk, in both signs, over the whole run and at every input level. With the bulk included, the switch read 1.54 V at tt, against the 1.2 V rating of the kit's sg13_lv devices (Ampwell Architecture, section 5). Every other terminal pair stayed at or under 0.90 V. The excess was gate to bulk of the main switch, Xinput and Xfollow. Their gates sit VDD above the input while the switch is on (1.53 V for a 0.73 V input at tt, about 1.8 V at ff_hot), and their bulk was the substrate at vss. No sizing can hold that under 1.2 V on the substrate, because the input alone reaches 0.78 V.

The three devices now sit in an isolated p-well (the kit's isolbox, 8 um by 6 um, with its n-well on vdd) tied to the bottom plate. The well follows the input while the switch is on and returns to vss with the bottom plate while it is off. The kit's dpwdnw diode gives 28 fF to 22 fF for that well at 0.1 V to 1.0 V reverse bias, which now loads the bottom plate. While a plate starts from the far reference, the well is at most 0.13 V forward of the output diffusion (ff_hot), which conducts nothing of note.

The added load slowed the bottom plate at turn-off. The gate fell to ground while the top plate still stood at the input plus VDD, so Xcharge saw 1.06 V gate to drain at tt with ckb 0.3 ns behind ck, and 1.10 V with 0.5 ns, the longest lag of a complement in the clkgen bench (ss_cold). A wider Xbottom changed this by a few millivolts, because the lag sets it. A narrower Xoff (0.5 um) lets the gate fall over about 1 ns, still below 0.1 V within 1.0 ns of the ck edge at ss_cold, and brought the figure to the values below. The bench now lags ckb by 0.5 ns.

Table 1 gives the switch after the fix, from the schematic (`signoff sim signoff/ampwell.toml switches --corner tt,ss_cold,ff_hot`).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Worst gate-oxide voltage (boot_oxide_max_v) | 0.952 V | 0.875 V | 1.024 V |
| Bootstrapped switch on-resistance (boot_ron_kohm) | 0.194 kohm | 0.295 kohm | 0.158 kohm |

At ff_hot the worst pair is Xcharge gate to top plate, where the precharged top plate alone puts VDD (1.0 V) across the oxide. The on-resistance at tt fell from 0.30 kohm, because the body no longer lags the source. The clkgen bench, which loads the clock generator with six of these switches, meets every row at tt, ss_cold and ff_hot. The 20-clock speed deck at tt took 20,753 Newton iterations, against 21,891 with the switch on the substrate.

The top-level runs do not single out either well model. Table 2 gives four versions of the switch in the dc_pos deck at tt and in the 20-clock speed deck at tt (`signoff sim signoff/ampwell.toml dc_pos --corner tt --schematic`, and the same for speed, each with the version named), from the schematic. The speed deck changed between the first runs and the run of the estimate, so the later deck is marked. Every stop is the "Timestep too small ... trouble with node ibias" collapse of the modulator note on the step collapse, which moves whenever anything changes the step sequence. The kit's isolbox stays, because it models the well's junctions over bias without an estimate.

| Switch version | dc_pos at tt | speed at tt |
|---|---|---|
| bulk on the substrate, as before | ran, ones error 0.000061 | ran, 21,891 (later deck 20,811) Newton iterations |
| isolated p-well, kit's isolbox (kept) | stops at 3.947 us | ran, 20,753 Newton iterations |
| isolated p-well, 25 fF estimate in place of isolbox | ran, ones error 0.000484 | stops at 1.367 us (later deck) |
| bulk on the bottom plate with no well junction | stops at 43.56 us | not run |
