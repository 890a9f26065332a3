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

## 3 Agreement Read from Another Bench's Run

The agreement bench took its transistor run from the dc_pos run of the same
sign-off run, where that run held the same deck and netlist, and waited for
it. One bench then depended on the results of another. The bench now runs its
own deck, the whole modulator at +0.5 of full scale for 288 clocks through
the segment chain of the DC benches (`ampwell.restart`). The deck is dc_pos
with the sign-off netlist, and its save list holds the bit, the input pins,
both integrators' outputs (x1p, x1n, x2p, x2n), p1d and rst.

## 4 Agreement Figure Blind to the Peak SNDR

The ones density at +0.5 of full scale is set by charge balance, so ten
times the OTA noise, 40 dB less gain, or a sixth of the bandwidth with a
quarter of the slew rate each move the model's density by less than 0.01.
The model_agreement row therefore does not check what sets the peak SNDR.

The agreement bench now also checks the model clock by clock on its own
transistor run. For clocks 32 to 286 the model's integrators start from the
transistor states, x1 where p1d falls (integrator 2's sampling switch opens)
and x2 where rst falls (the quantiser starts to decide). The model then takes
one step with the run's own decision (the bit before the falling CLK edge)
and input (the pins where p1d falls), and its states are compared with the
transistor states one clock later. The rms and mean of these residuals are
printed in millivolts, differential, over 255 clocks.

The limit of each residual comes from the model itself. `make
residual-limit` degrades one term of the model at a time (an OTA's gain,
its unity-gain frequency or its slew rate) until the peak SNDR, the mean of
eight seeds on a 1 dB grid from -10 dBFS to 0 dBFS, falls by 1 dB. It then
reports the rms residual that the degraded model makes against the nominal
one at the agreement's input and clocks. An error of OTA k shows in the
state of integrator k alone, because each step starts from the reference's
states. Table 1 gives the search at tt (`make residual-limit` at commit
0758834, model with the extracted quantiser's parameters, nominal peak
81.67 dB on the search grid, 23 CPU-minutes).

| OTA | Term | Factor at 1 dB | Peak SNDR there | x1 rms residual | x2 rms residual |
|---|---|---:|---:|---:|---:|
| 1 | gain divided | 28.7 | 80.50 dB | 1.19 mV | 0 |
| 1 | unity-gain frequency divided | 4.46 | 80.49 dB | 28.4 mV | 0 |
| 1 | slew rate divided | 3.02 | 79.30 dB | 0.42 mV | 0 |
| 2 | gain divided | 92.5 | 80.41 dB | 0 | 5.78 mV |
| 2 | unity-gain frequency divided | 44.3 | 59.47 dB | 0 | 184 mV |
| 2 | slew rate divided | 2.38 | 80.24 dB | 0 | 4.96 mV |

A slew error costs little until the step no longer completes in its phase,
and then several dB within a few percent of the factor, so the search takes
the upper end of its last bracket, which costs at least 1 dB. With the OTA
much slower, the model's loop diverges, because the thrown start of a step
is not clipped (OTA 2's unity-gain frequency divided by 44 or more). The
rows agreement_residual_x1 and agreement_residual_x2 hold the smallest
residual of each integrator's own OTA, 0.42 mV for x1 and 4.95 mV for x2.

Table 2 gives the agreement bench at each corner (`signoff sim
signoff/ampwell.toml agreement --corner C -j 1`, transistor run with the
extracted quantiser and every other block from its schematic, model from
block simulations of the same netlist). The tt run of commit 901f784, before
the rows, gave the same figures.

| Figure | tt | ss_cold | ff_hot |
|---|---:|---:|---:|
| Commit | 8fd534f | 8fd534f | 8fd534f |
| Segments that stopped and ran again | 3 | 2 | 0 |
| Ones density, transistors | 0.750000 | 0.749879 | 0.749758 |
| Ones density, model | 0.749939 | 0.749879 | 0.749939 |
| x1 residual, rms and mean | 0.161 and 0.100 mV | 0.159 and -0.013 mV | 0.339 and 0.227 mV |
| x2 residual, rms and mean | 2.95 and 0.049 mV | 3.27 and 0.073 mV | 3.40 and -0.187 mV |

The x2 residual depends on the decision. At tt it averages -4.6 mV over the
64 steps with v = -1, where integrator 2 takes its largest step, and +1.7 mV
over the 191 steps with v = +1, so the transistor integrator moves less than
the model on a large step. The quantiser's reset release also moves x2 by
about 0.7 mV in the first 30 ns of phase 1, after the instant at which x2 is
read.

## 5 Clock Budget Taken from the Plan

The model's settling time and decision window were the plan's 175 ns and
145 ns, the shortest phase high time and that time less the 30 ns for which
D must stand before the DAC switches close. The characterisation now runs
the clock generator's bench circuit (`bench/clkgen.sp`) on the sign-off
netlist at the bench's own corner, with its own measures over clocks 1 to 3
(`model/decks/clock_measures.spice`). The settling time is the shortest
high time of p1, p1d, p2 and p2d. The decision window is the shorter of the
time from rst falling to p2d rising less 30 ns, and the time that rst stays
low. A run that fails, prints no figure or misses an edge stops the
characterisation. Table 3 gives both figures at each corner, from the
agreement runs of Table 2.

| Figure | tt | ss_cold | ff_hot |
|---|---:|---:|---:|
| Settling time | 186.54 ns | 180.92 ns | 189.30 ns |
| Decision window | 166.03 ns | 166.59 ns | 165.68 ns |

The tt run of the clock deck took 38,125 Newton iterations and 25.5 CPU-seconds.

## 6 Peak SNDR Read from One Seed

The model bench ran each amplitude with its own seed. The SNDR of one
65,536-sample run scatters from seed to seed by a standard deviation of
0.2 dB to 0.45 dB near the peak, so the highest point of the sweep read
high. The bench now runs seeds 1 to 8 at
every amplitude of the sweep, prints the highest mean as peak_sndr_db and
the standard deviation over the seeds at that amplitude as
peak_sndr_spread_db. The sweep file holds the means, and the spectrum file
the run of seed 1 at the peak amplitude.

Table 4 gives the peak before and after the change (`signoff sim
signoff/ampwell.toml model --corner C -j 1`, model with the extracted
quantiser's parameters). At commit b854cde the bench took one seed per
amplitude and the plan's clock budget. Commit c202c02 averages the seeds
with the plan's budget, and commits 901f784 (tt) and 8fd534f (ss_cold and
ff_hot) add the budget from the clock run. The eight seeds at -4.0 dBFS at
commit c202c02 range from 80.91 dB to 82.03 dB, so the single run of
commit b854cde, 81.76 dB, read 0.24 dB above their mean.

| Commit | Corner | Peak SNDR | Amplitude | Standard deviation over seeds | Range over seeds |
|---|---|---:|---:|---:|---:|
| b854cde | tt | 81.76 dB (one seed) | -4.0 dBFS | | |
| c202c02 | tt | 81.52 dB | -4.0 dBFS | 0.336 dB | 1.116 dB |
| 901f784 | tt | 81.67 dB | -4.0 dBFS | 0.206 dB | 0.588 dB |
| 8fd534f | ss_cold | 81.63 dB | -4.0 dBFS | 0.449 dB | 1.323 dB |
| 8fd534f | ff_hot | 81.23 dB | -4.0 dBFS | 0.352 dB | 1.094 dB |

The model leaves out switch distortion, the summing nodes' current noise
(section 1), the quantiser's kickback onto x2 and the references' settling,
so its peak SNDR is an upper estimate.

## 7 Cost

Table 5 gives the cost of the benches at tt. The CPU seconds depend on what
else ran on the machine (8 cores shared with other simulations), and the
Newton iterations repeat exactly.

| Run | Commit | Newton iterations | CPU seconds |
|---|---|---:|---:|
| Model bench, block simulations, one seed per amplitude | b854cde | 152,150 | 57.2 (62.8 for the whole bench) |
| Model bench, block simulations with the clock run, eight seeds per amplitude | 901f784 | 190,275 | 94.6 (133.5 for the whole bench) |
| Clock run of the characterisation | 901f784 | 38,125 | 25.5 |
| The 168 model runs of the sweep | 901f784 | | about 39, 0.23 a run |
| Agreement's own transistor run, 3 segments run again | 901f784 | 330,662 | 542.3 |
| The same run beside the planted-fault run | 8fd534f | 330,662 | 661.8 |
| Agreement's own transistor run at ss_cold, 2 segments run again | 8fd534f | 342,472 | 645.9 |
| Agreement's own transistor run at ff_hot, no stop | 8fd534f | 310,424 | 590.6 |

Against `.ci/run` of commit b71f55d (162 CPU-minutes), the agreement's own
transistor runs add about 30 CPU-minutes over the three corners, the clock
runs of both benches about 3 and the seeds about 2, about 197 CPU-minutes in
all, within the 200 that CI allows. `.ci/run` was not run on these commits.
`make residual-limit` took 23 CPU-minutes (two model runs at once, 14
minutes of wall time) and runs outside CI.

## 8 Planted OTA Fault against the Residual Rows

The planted fault `tests/faults/ota1_miller_length.patch` enters the OTA's
Miller capacitors ten times too long, and already fails the peak_sndr row.
`make fault-residual` copies the committed tree into build/, applies the
patch to the copy and runs its agreement bench at tt. At commit 8fd534f
(12 CPU-minutes, transistor run 286,384 Newton iterations and 612.3
CPU-seconds, 1 segment run again) OTA 1's unity-gain frequency fell to
2.09 MHz and its slew rate to 3.03 V/µs, and every agreement row failed, as
Table 6 gives.

| Row | Figure | Limit |
|---|---:|---:|
| agreement_residual_x1 | 42.1 mV | at most 0.42 mV |
| agreement_residual_x2 | 82.6 mV | at most 4.95 mV |
| model_agreement | 0.0127 | at most 0.01 |

On the final OTA, with its gain boost at 0.44 um, `make fault-residual` at
commit f7e7445 gave 41.97 mV for x1 and 78.12 mV for x2, so both residual
rows still fail under the fault.

The fault is not a second [[fault]] entry of the configuration, because
each would run the agreement bench's 288-clock transistor run again.
