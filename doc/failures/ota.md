# OTA Failure Notes

## 1 DC Gain Short of 60 dB

The first cut had plain NMOS current-source loads (16 um / 3 um) and a 20 um / 0.5 um second-stage driver. Its DC gain, from a resistive-feedback sweep of the schematic at tt in plain ngspice, was 53.8 dB at mid-swing and 51.9 dB at VCM ± 0.28 V.

The cause is the output conductance of the sg13_lv NMOS devices at the low VDS that a 0.85 V rail leaves. Their Early voltage stays between 1.5 V and 3.7 V even at 8 um length, so both stages were limited by their NMOS devices and not by the PMOS devices.

The fix was a small cross-coupled NMOS pair on the first-stage outputs, carrying about 1.5% of the load current, together with 1 um input and driver lengths and 2 um PMOS mirrors. The gain of OTA 1 over its swing became 71.8 dB at tt, 64.9 dB at ss_cold and 62.0 dB at ff_hot in the ota_loop bench. OTA 2 runs at 3/5 of the current and reached 58.1 dB at ff_hot, which is below the 60 dB target. Section 7 gives the cause and the redesign that meets it.

A trial with the second-stage driver narrowed to 16 um raised the cross-coupled share by half. The DC gain sweep then failed to evaluate at every corner and the output common mode moved 26 mV to 32 mV off VCM, so the trial was dropped and the ratio is now noted beside the devices.

## 2 Output Common Mode off VCM

With the body-driven CMFB pair at 8 um / 2 um, the output common mode sat 42 mV below VCM at tt. The pair device whose well is the sensed level had only 0.12 V across it, so it was close to triode and needed a lower well for the same current. A narrower pair (2 um / 4 um) raised its source but cut its body transconductance to 1.3 µS per µA of drain current, so the few percent of ratio error between the loads and their diode gave errors of -58 mV at ss_cold and -81 mV at ff_hot.

The fix was a wide pair (12 um / 2 um) in weak inversion, a 24 um second-stage driver that lifts the first-stage outputs closer to the diode voltage, and a diode width of 3.9 um, trimmed from the nominal 4 um. The ota_loop bench gives errors between -9.6 mV and +12.6 mV at the three corners. Across 30 mismatch samples the common-mode error still has a sigma near 14 mV (ota_offset bench), because the ratio error is multiplied by the inverse of that body transconductance. It spread from -39 mV to +30 mV against the VCM ± 30 mV target, and section 8 gives the redesign that meets it.

## 3 Common-Mode Return Ratio Starting at 180 deg

The first reading of the common-mode margin, by Blackman's formula at the CMFB gate node ncm, gave 425 deg for three of the four copies. With ncm held, the outer common-mode path (output, Cf, input pair, tail conductance, first stage) is a positive loop whose gain is above one at low frequency, so the phase of the return ratio starts near 180 deg and the unwrapped phase at crossover is 360 deg high. The margins were then read modulo 360 (63 deg to 68 deg). That return ratio has a right-half-plane pole, so its margin is not a Nyquist margin at all. Section 12 gives the measurement that replaced it.

A transient of the same four loaded copies at tt, with a 2 µA common-mode current pulse of 50 ns into both outputs, settles back to the operating point in about 400 ns with an undershoot near 18% of the peak. This agrees with the margin and shows that the common-mode loop is stable. The common-mode crossover is only 1.1 MHz to 1.6 MHz.

## 4 Operating Point of the Loop Bench

The first ota_loop deck held four loop copies with the virtual grounds tied to VCMI through 1 Gohm and two separate resistive-feedback copies for the gain sweep. Its operating point failed ("timestep too small") at tt, although each part converged alone. With the extra copies removed, the same failure came back at ff_hot.

The loop copies had no DC differential feedback, and Newton iteration from zero over six high-gain copies did not converge. The fix was a 1 Gohm feedback network on every loop copy (output to the opposite virtual ground, and to 2 VCMI - VCM), which also serves the gain sweep, and a .nodeset at the expected levels of each copy.

## 5 Well Junctions

The kit's ddnwpsub diode, which models an n-well to substrate junction, is rejected by signoff as a device of a cell. The three wells that carry signals (the input pair's common source and the two CMFB wells) are therefore estimated with the kit's parasitic capacitor at the capacitance that ddnwpsub gives for the drawn well size at about 0.5 V (59 fF and 25 fF). Their leakage, about 2 pA, is not modelled. The CMFB pair of section 8 has two 12 um fingers, so each of its wells is about 14 um by 8.4 um, for which ddnwpsub gives 28.7 fF at 0.45 V (a plain ngspice AC run of the diode at tt), and the estimate is now 29 fF.

## 6 Switch Loads in the Loop Bench

The ota_loop bench loaded each OTA with reference switches of 4 um (PMOS) and 2 um (NMOS), while the dacsw block uses 6 um and 3 um with three fingers, and it drew the integrator 2 sampling switch at 4 um where bootsw has 8 um. The bench now instantiates the dacsw block itself with D = 1 and its drivers held at the phase, and every open bootstrapped switch that the integrators hold (input, test and integrator 2 sampling) as the bootsw block with its clock low. A closed bootstrapped switch is still its main NMOS with the gate held at the input plus VDD, because a charged bootstrap capacitor has no DC operating point.

With the driver gates in the deck, the operating point failed at ss_cold and ff_hot with every node at NaN, and later variants failed it at random corners. A .nodeset at the logic level of each driver node and a Newton limit of 1000 iterations for the operating point (itl1) and 200 for the gain sweep (itl2) made it converge at every corner and for every variant below. With the first-cut OTA, the real switches moved OTA 1's phase margin from 77.5 deg to 75.3 deg at tt and from 66.8 deg to 65.4 deg at ff_hot, and its unity-gain frequency at ss_cold from 20.8 MHz to 19.2 MHz (`signoff sim signoff/ampwell.toml ota_loop --corner C`, schematic).

## 7 OTA 2 Gain at ff_hot

At ff_hot the first-stage outputs of OTA 2 sit at 0.163 V, the VGS of the second-stage driver, so the loads work at a VDS just under their 0.166 V saturation voltage. Their output conductance was five times that of the input pair, and the 1 um driver had an intrinsic gain of only 29. The two 210 kohm sense resistors added 4.8 uS to each output against 8.6 uS of the output devices. The stage gains were 34 dB and 25 dB.

With the wider loads of section 8 (attempt 1), lengthening the driver to 2 um with the cross-coupled pair at the same width-to-length ratio raised the gain to 64.6 dB at ff_hot. The first-stage outputs rose, the loads left the edge of saturation, and the cross-coupled pair, whose threshold is lower at 2 um, then cancelled 120% to 135% of the first-stage conductance. The return ratio of the phase-1 copy started at 143 deg and rose with frequency, the sign of a right-half-plane pole, so the first stage would latch without the loop around it. These figures come from the ota_loop deck rerun in ngspice with that variant, from the schematic. The cross-coupled pair is therefore sized by its cancellation, its gm over the sum of the first-stage output conductances at the operating point. The 73% that this section first set was read at the three corners only, and the input pair of section 10 later raised the share to 79% at tt and 94% at a crossing that no corner ran (section 11).

Above about 20 MHz the open-loop gain levels off near gm1 RZ instead of falling. With a nulling resistor of 6.3 kohm, and of 5.7 kohm once the driver was 1.5 um long, this floor is above one at ss_cold, where gm1 is largest, and the bench's unity-gain measure finds no crossing, so the resistor is 5.2 kohm.

## 8 Output Common Mode under Mismatch

Every ratio error between the load current and the current that the CMFB diode needs is corrected by unbalancing the body-driven pair, so the output common mode moves by the ratio error divided by the pair's body transconductance per unit current, which is only about 2.8 /V because the body factor is near 0.19. The error therefore depends on the ratio devices' VT mismatch times their gm/ID and on the share of the pair's current that the diode does not take, not on the loop gain. With mismatch kept on one group of devices at a time, the first-cut OTA at tt gave these sigmas of the output common mode over 30 samples: diode XMC3 8.6 mV, CMFB tail 3.6 mV, CMFB pair 3.4 mV, loads 3.3 mV, main tail 2.3 mV and cross-coupled pair 1.5 mV.

A wider diode alone cannot help, because it must run at the loads' current density. A diode at 8 um length against 4 um loads held the spread to 8 mV sigma but moved the mean by -100 mV to -163 mV over the corners, so the diode keeps the loads' length. The CMFB crossover rises with the same pair transconductance that sets the accuracy, and its second pole is the ncm node, whose capacitance is mostly the loads' gates, so every gain in accuracy has to be paid for with a higher ncm pole to keep 45 deg.

Table 1 gives the three recorded attempts, each run with `signoff sim signoff/ampwell.toml ota_loop --corner C` and `signoff sim signoff/ampwell.toml ota_offset --corner C --samples 30` at tt, ss_cold and ff_hot, from the schematic. Common-mode figures are the worst |ocm_err_mv| of the 30 fixed seeds. The same ota_offset decks were also rerun in ngspice with seeds 1 to 100 at each corner.

| Attempt | Change | Worst output common mode, 30 seeds (tt, ss_cold, ff_hot) | Seeds 1 to 100 | OTA 2 gain, worst corner | OTA 1 phase margin, worst corner | CM phase margin, worst |
|---|---|---|---|---|---|---|
| 1 | loads 32 um and diode 8.06 um at the same current (twice the area) | 20.1, 20.9, 18.4 mV | sigma 10.7 mV, worst 46.3 mV | 61.3 dB at ff_hot | 65.2 deg at ff_hot | 57.2 deg |
| 2 | as 1, with the diode at half a load (5 uA), the CMFB tail at 2 units, a 24 um CMFB pair, each second-stage load at 3.5 units, driver 32 um by 2 um, cross-coupled pair 0.7 um by 2 um, nulling resistor 5.7 kohm, sense resistors 310 kohm with 55 fF bypass capacitors | 28.3, 28.6, 27.4 mV | not run | 58.7 dB at ff_hot | 55.9 deg at ff_hot | 58.0 deg |
| 3 | as 2, with the driver at 1.5 um length, cross-coupled pair 0.65 um by 1.5 um, nulling resistor 5.2 kohm, sense resistors 410 kohm with 97 fF bypass capacitors | 23.0, 22.1, 24.6 mV | sigma 8.2 mV to 8.6 mV, worst 24.6 mV | 61.7 dB at ff_hot | 59.6 deg at ff_hot | 57.4 deg |

Attempt 1 met both targets on the fixed seeds, but seeds 1 to 100 showed a 46 mV sample, so it was not kept. Attempt 2 doubled the diode area and raised the ncm pole, but took current from the second stage, which cost OTA 2 its gain and OTA 1 most of its phase margin. Attempt 3 is the design. It draws the same current as the first cut (65.4 uA for OTA 1 and 39.6 uA for OTA 2 at tt, from the operating point of ota_loop, without the reference legs that the bias block carries).

Table 2 gives attempt 3 at every corner from the same runs.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA 1 DC gain over its swing (gain1_db) | 67.0 dB | 64.8 dB | 64.0 dB |
| OTA 2 DC gain over its swing (gain2_db) | 67.8 dB | 66.8 dB | 61.7 dB |
| OTA 1 phase margin, worse phase (pm1_deg) | 70.7 deg | 81.5 deg | 59.6 deg |
| OTA 2 phase margin, worse phase (pm2_deg) | 78.0 deg | 82.2 deg | 72.9 deg |
| OTA 1 common-mode phase margin (cm1_pm_deg) | 58.6 deg | 59.0 deg | 57.4 deg |
| OTA 2 common-mode phase margin (cm2_pm_deg) | 63.1 deg | 63.2 deg | 62.6 deg |
| Input-pair tail VSD, worse OTA (tail_vsd_mv) | 404 mV | 294 mV | 578 mV |
| Input-pair VSD, worse OTA (pair_vsd_mv) | 228 mV | 232 mV | 218 mV |
| OTA 1 unity-gain frequency, phase-2 load (ugf_mhz) | 15.9 MHz | 19.8 MHz | 14.8 MHz |
| OTA 1 offset sigma, 30 seeds (offset_mv) | 0.59 mV | 0.59 mV | 0.59 mV |
| OTA 1 output common mode, worst of 30 seeds (ocm_abs_mv) | 23.0 mV | 22.1 mV | 24.6 mV |

With this OTA the startup bench (`signoff sim signoff/ampwell.toml startup --corner C`) settles in 1.52 us at tt, 2.69 us at ss_cold and 0.35 us at ff_hot. The dc_zero deck at tt stops with "Timestep too small" at 12.3 us, and the same deck with the first-cut OTA stops at 10.7 us (the modulator transient stop note), so that stop is not the OTA's. The slew rate is not printed by either bench.

## 9 OTA 1 Gain at the Fast, Hot, Low-Supply Crossing

At ff_hot with VDD at 0.85 V, OTA 1 reaches 57.9 dB over its swing against the 60 dB design target, while OTA 2, the same circuit over a smaller swing, reaches 61.2 dB. The swing sets it. OTA 1 must swing 0.56 V differential, so at the ends each output comes within 0.14 V of a rail, where the second stage's NMOS driver or PMOS load is at 4.6 kT/q of drain-source voltage at 85 C, the edge of weak-inversion saturation. Table 3 gives the incremental gain across the swing, from the ota_loop deck that signoff wrote at that crossing, rerun in ngspice with the sweep written out (schematic, commit 4c13257). The gain holds 64 dB to within 0.1 V of the ends and falls in the last 70 mV.

| Differential output | 0 | ±0.20 V | ±0.40 V | ±0.50 V | ±0.56 V |
|---|---|---|---|---|---|
| OTA 1 incremental gain | 64.7 dB | 64.7 dB | 64.0 dB | 61.8 dB | 57.2 dB |
| Lower output, V | 0.423 | 0.324 | 0.226 | 0.176 | 0.142 |

Table 4 gives the three recorded attempts, each run with `signoff sim signoff/ampwell.toml ota_loop` at tt, ss_cold, ff_hot and ff_hot with `--at vdd=0.85`, from the schematic, in a work copy of commit 4c13257.

| Attempt | Change | OTA 1 gain at the crossing | Other effect |
|---|---|---|---|
| 1 | the resize of section 8 (commit f7f0cab) | 57.9 dB | the design |
| 2 | cross-coupled pair 0.7 um wide instead of 0.65 um | 58.8 dB | 8% more cross-coupled transconductance, so by that ratio the cancellation at its worst corner rises from 73% toward 79% (not measured), closer to the negative conductance of section 7 where the first stage latches; not kept |
| 3 | second-stage loads 84 um by 3 um instead of 56 um by 2 um | 58.2 dB | phase margins within 0.4 deg of the design; not kept, because it is still short of the target with half again the load area |

A longer load barely helps, because the loss at the ends comes from the exponential saturation term of weak inversion, not from channel-length modulation. The second stage cannot gain more there, so the first stage has to. The input-pair resize of section 10, made for noise, raises OTA 1's gain by 3 to 5 dB, and OTA 1 then reaches 61.1 dB at this crossing (same command, commit 6e12d86), which meets the target.

## 10 OTA 1 In-Band Noise above the Budget

The model's estimate of OTA 1's in-band input noise, from .noise of OTA 1 in its integrator feedback, was 12.1 uV at tt and ss_cold and 13.0 uV at ff_hot against the 8.8 uV of the plan's noise budget, mostly flicker noise. The input pair was 60 um by 1 um a device. Doubling its width alone lowered the input noise integrated from 1 Hz to 10 kHz from 14.1 uV to 10.2 uV, while twice the loads' width and length lowered it only to 13.3 uV, so the pair carries most of it (the model bench's noise deck of commit 0bcd0c1 at tt, rerun in ngspice with one device changed at a time). A larger pair also raises gm1 and so lowers OTA 1's phase margin, which the Miller capacitors restore.

Table 5 gives the recorded attempts, each run with `signoff sim signoff/ampwell.toml ota_loop` at tt, ss_cold, ff_hot and ff_hot with `--at vdd=0.85`, and `signoff sim signoff/ampwell.toml model` at the three corners, schematic OTAs and extracted quantiser, in work copies of commit 4c13257 with the tail well's estimate of that commit.

| Attempt | Input pair, Miller capacitors | Noise estimate (tt, ss_cold, ff_hot) | OTA 1 phase margin at ff_hot | OTA 1 gain at ff_hot, 0.85 V | Peak SNDR, model |
|---|---|---|---|---|---|
| design before | 60 um by 1 um, 28 um square | 12.1, 12.1, 13.0 uV | 59.6 deg | 57.9 dB | 80.8 to 81.3 dB |
| 1 | 120 um by 1 um, 28 um square | not run | 53.3 deg, under the 55 deg row | 59.7 dB | not run |
| 2 | 120 um by 1 um, 31 um square | 9.4, 9.6, 10.2 uV | 59.6 deg | 59.7 dB | 81.0 to 82.1 dB |
| 3 | 120 um by 1.5 um, 32 um square | 8.7, 8.6, 9.4 uV | 57.8 deg | 61.1 dB | 80.9 to 81.9 dB |
| 4 | 140 um by 1.5 um, 33 um square | 8.2, 8.1, 8.9 uV | 57.8 deg | 60.8 dB | 81.4 to 81.8 dB |
| 5 | 160 um by 1.5 um, 33 um square | 7.9, 7.8, 8.6 uV | 56.0 deg | no figure: the DC sweep's first operating point failed | 81.5 to 82.2 dB |
| 6 | 160 um by 1.5 um, 34 um square | 7.9, 7.7, 8.6 uV | 58.1 deg | no figure, as in 5 | 81.6 to 82.1 dB |
| 7 | 150 um by 1.5 um, 34 um square | 8.0, 7.9, 8.7 uV | 59.0 deg | 61.1 dB | 81.5 to 82.2 dB |

Attempt 7 is the design (commit 6e12d86). It meets the budget at every corner, by 1.2% at ff_hot, holds the phase margins of the previous design, and lifts OTA 1's gain at the low-supply crossing past 60 dB (section 9). The larger well of the pair is held as 113 fF, the kit's diode at a 65 um by 14 um well (bench wells), instead of 59 fF. Its cost is a slower OTA 1: the unity-gain frequency under the phase-2 load falls from 15.9 MHz to 12.1 MHz at tt and the slew rate at ss_cold from 14.3 V/us to 10.2 V/us, which the model takes in. Attempts 5 and 6 were dropped because the bench could not find their operating point at the crossing.

The first `.ci/run` after the resize (commit ec485ac, in a fresh clone) ended SIGNOFF FAIL on the modulator's configuration, with every spec figure as in the runs above: the planted fault that lengthens the Miller capacitors tenfold is a patch, and its context still named the 28 um capacitors, so it no longer applied. The patch now names the 34 um capacitors (commit b71f55d). Applied to a copy, it gives OTA 1 at tt a unity-gain frequency of 2.09 MHz against 12.1 MHz and a slew rate of 3.03 V/us against 12.2 V/us, and the model's peak SNDR falls to 32.18 dB (`signoff sim signoff/ampwell.toml model --corner tt`), so the fault is still caught.

## 11 Gain Boost Cancelling 94% at ff, 0 C, 0.85 V

After the input-pair resize of section 10, the cross-coupled pair (0.65 um by 1.5 um) cancelled 79% of the first-stage output conductance at tt, 73% at ss_cold, 74% at ff_hot and 94% at ff with 0 C and VDD 0.85 V, a crossing inside the specification's ranges that no corner runs. There, with the kit's mismatch, OTA 1's DC gain at the operating point was negative in 4 of 30 samples (down to -84700 V/V) and OTA 2's in 3 of 30 (`signoff sim signoff/ampwell.toml ota_loop --corner ff_hot --samples 30` with the signed-gain rows of commit 9544aa3 on the OTA of commit b854cde, schematic). The bench could not see it, because it printed the gain's magnitude in dB.

The operating points show why the share moves (OTA 1, phase-2 copy, schematic). The loads' conductance stays near 0.5 uS per uA at every point, while the pair's gm is its current times gm/ID. Its current follows the second-stage driver, whose length and gate voltage it shares, but not exactly: at 0 C it carried 1.1% of the driver's current on the slow process and 1.6% on the fast one, and gm/ID rises by about a third from 85 C to 0 C. A pair drawn at 2 um, or as one 4 um by 12 um device, spread as much or more (the 12 um device cancelled 88% to 208%), so no shape of the pair alone tracks the loads.

The pair is now 0.44 um by 1.5 um, so that the cancellation is at most 75% at the crossing, and the CMFB diode drops its 0.75% trim to 4 um fingers, which recentres the output common mode that the smaller pair had moved by -5 mV. A first width of 0.45 um (commit 9544aa3) met 75% at ff, 0 C, 0.85 V (74.1%), but the same crossing with wcs passives, run through the crossings configuration, gave 75.2% for OTA 2, so the pair lost another 0.01 um (commit f93728a). Table 6 gives the figures of `signoff sim signoff/ampwell.toml ota_loop --corner C` (commit f93728a, schematic), the crossings run with `--at temp=0 --at vdd=0.85` or `--at vdd=0.85` on ff_hot and through bench/crossings.toml.

| Figure | tt | ss_cold | ff_hot | ff, 0 C, 0.85 V | ff, 0 C, 0.85 V, passives wcs | ff, 85 C, 0.85 V |
|---|---|---|---|---|---|---|
| OTA 1 cancellation, worst side and phase | 56.1% | 47.2% | 55.2% | 71.5% | 72.7% | 56.7% |
| OTA 2 cancellation | 54.7% | 44.4% | 49.1% | 73.2% | 74.2% | 51.6% |
| OTA 1 gain over its swing | 64.4 dB | 62.5 dB | 62.9 dB | 67.7 dB | 68.3 dB | 56.7 dB |
| OTA 2 gain over its swing | 65.4 dB | 64.3 dB | 60.9 dB | 70.8 dB | 71.6 dB | 60.3 dB |
| OTA 1 phase margin | 68.9 deg | 76.8 deg | 59.3 deg | 64.9 deg | 76.9 deg | 59.0 deg |
| OTA 1 output common mode off VCM | +0.6 mV | +0.8 mV | -1.0 mV | +4.0 mV | +5.2 mV | -0.2 mV |

Over 30 mismatch samples at ff, 0 C, 0.85 V the signed gain at the operating point now runs from 2729 V/V to 4334 V/V for OTA 1 and from 2303 V/V to 5172 V/V for OTA 2 (the same command with `--samples 30`, commit f93728a). The offset sigma is 0.46 mV at each corner and the worst output common mode of 30 samples is 21.9 mV, 21.8 mV and 22.8 mV (ota_offset, 30 samples, commit f93728a).

The cost is gain at the hot end, where the pair cancels least. OTA 2 keeps 60.9 dB at ff_hot against its 60 dB row. OTA 1 falls to 56.7 dB at ff, 85 C, 0.85 V against the 60 dB design target, which it had met at 61.1 dB. Table 7 gives the attempts to win it back elsewhere, each run as above on work copies of commit 9544aa3 (pair 0.45 um).

| Attempt | Change | OTA 1 gain at ff, 85 C, 0.85 V | Worst cancellation | Other effect |
|---|---|---|---|---|
| 1 | the design: pair 0.44 um, loads 32 um by 4 um (0.45 um gave 56.9 dB) | 56.7 dB | 74.2% | |
| 2 | loads and diode at 6 um length (48 um loads), pair 0.5 um | 59.6 dB | 86.5% | over 75%; a pair narrow enough for 75% gives back most of the 2.7 dB |
| 3 | loads and diode at 8 um length (64 um loads), pair 0.36 um | 57.7 dB | 76.8% | four times the load area for 0.8 dB, and the common-mode pole at ncm falls with the loads' gate area |
| 4 | driver 24 um by 1.5 um, pair 0.34 um | 57.4 dB | 79.2% | OTA 1 phase margin 56.6 deg at ff_hot |
| 5 | driver 44 um by 2 um, pair 0.6 um by 2 um | 56.3 dB | 66.8% | OTA 1 phase margin 54.4 deg at ff_hot, under the 55 deg row |

The loss at that crossing is at the ends of the swing, where the second stage sits at the weak-inversion saturation edge (section 9). A first stage whose boost is held back for the cold end cannot make it up at the hot end, so the target stays pending with the design's figure, 56.7 dB. The model takes OTA 1's gain over the swing from the same bench at each corner.

## 12 Common-Mode Margin at the Second-Stage Drains

Every common-mode loop of the OTA passes through the second-stage drains: the CMFB (output, sense resistors, body-driven pair, loads, first stage, second stage), the outer loop through Cf and the input pair, and the Miller path. The bench's post command (ampwell.cmloop) rebuilds each copy of its run with the OTA's second-stage drains moved to a node of their own, and places Middlebrook's double injection, driven common-mode, between that node and the output. The return ratio then has a gain of about 31 dB and a phase within 1 deg of zero at 1 kHz, a negative loop with no right-half-plane pole, and its margin is read from the unwrapped phase at the first crossover. The post command fails where the loop is not negative or has no crossover.

On the OTA of commit f93728a (schematic) the common-mode margins are 86.7 deg (OTA 1) and 83.4 deg (OTA 2) at tt, 88.5 and 82.3 deg at ss_cold and 87.1 and 86.0 deg at ff_hot, with crossovers from 21 MHz to 57 MHz, against 65 deg to 70 deg read modulo 360 at ncm on the previous OTA. A charge of 100 fC kicked onto both outputs of each OTA 1 copy, and 25 fC onto each OTA 2 copy, settles to 1% of its peak in 474 ns and 576 ns at tt, 508 ns and 610 ns at ss_cold and 458 ns and 564 ns at ff_hot, with overshoots of 7.8% to 11.2% (`signoff sim signoff/ampwell.toml ota_loop --corner C`, commit f93728a). At the passive crossings the margins stay between 82.1 deg and 88.4 deg and the kick settles within 656 ns (bench/crossings.toml, same commit).

