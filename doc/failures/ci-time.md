# CI takes longer than 45 minutes

## 1. What was seen

`.ci/run` of commit 0cc8310 in a fresh clone with an empty HOME took 5084 s
(85 minutes) on this machine's 8 cores, against a target of 45 minutes.
The modulator's configuration took 66 minutes of
it, and the quantiser's 19 minutes after it.

The core-minutes of the modulator's configuration in that run, read from the
times of each run folder's deck and log:

| Bench | Runs | Core-minutes |
|---|---:|---:|
| qoffset | 90 | 246 |
| quantiser | 15 | 58 |
| testmode | 1 | 58 |
| dc_pos | 3 | 56 |
| dc_zero | 3 | 38 (ss_cold stopped at its operating point) |
| dc_neg | 3 | 37 (ss_cold stopped at its operating point) |
| startup | 3 | 15 |
| every other bench | | 12 |
| all | | 520 |

## 2. Causes

- The offset search of qoffset, and the trip-point search of the quantiser
  bench, ran each decision with a 0.2 ns largest step, and a search is 12
  or 13 transients of four decisions. The search reads only the sign of each
  decision at a fixed time.
- The two configurations ran one after the other.
- The test-mode deck is one transient of 1068 clocks with testctl in Icarus
  (d_cosim), so it cannot be split, continued or shared between cores. Its
  58 minutes set the length of the modulator's configuration.

## 3. What the test-mode deck costs

Every XSPICE device in a deck about doubles the accepted time points of the
modulator, whatever it does. Runs of the 20-clock speed deck with testctl
as RTL, rerun in ngspice with `rusage all`, one change at a time (tt,
schematic with the extracted quantiser, commit 0cc8310):

| Deck | Newton iterations | Accepted points |
|---|---:|---:|
| as it is: input bridges, testctl, output bridges | 32564 | 6431 |
| output bridges' edges 1 ns instead of 0.2 ns | 32485 | 6373 |
| no output bridges | 32456 | 6360 |
| input bridges alone, no testctl | 32910 | 6386 |
| one input bridge, on TEST, which never changes | 32833 | 6405 |
| one input bridge, on CLK | 32537 | 6376 |
| input bridges' delays 1 ps instead of 1 ns | 32709 | 6462 |
| and testctl's delay 1 ps | 32198 | 6427 |
| no XSPICE device at all | 18102 | 3168 |

The extra points lie within 20 ns after each CLK edge, where the median step
falls from 0.40 ns to 0.10 ns. The same deck with no XSPICE device and
`maxord=1` (first order only) took 9547 accepted points, so the XSPICE
event loop cutting the integration order after its breakpoints is a lead;
it was not followed into ngspice's source. No bridge or delay setting that
was tried changes the count, and the test-mode deck keeps the RTL as the
specification asks.

method=trap took 23715 iterations with the logic (11621 without), 27% and
36% fewer. It was not adopted: the decks were characterised with gear, and
trap was not run over the corners and the rows.

## 4. Fix

- Both searches now run with a 2 ns largest step. Twelve qoffset samples
  (ss_cold and ff_hot, seeds 1 to 6) gave the offsets of the 0.2 ns runs,
  except one that moved by one search step (4.639 mV to 4.590 mV); tt sample
  1 took 29 s instead of 140 s (3517 Newton iterations instead of 19913).
  The quantiser bench at ss_cold (`signoff sim ... quantiser --corner
  ss_cold`, commit 2341b7d) moved its trip points by at most 0.025 mV, one
  search step, and its resolve times by at most 0.13 ns.
- `make signoff` runs both configurations at once: the quantiser's on one
  core and the modulator's on eight.

The test-mode deck would still take most of an hour if it ran to its end.
With the .ic start of commit 2341b7d it stopped at 37.9 us (`signoff sim`
at commit 4aae074), after about 9 minutes, so at present it does not set the
length of CI; the DC runs, about 20 minutes each, do. That is a consequence
of the stop, not a fix of the deck's cost. The closing note of the corners
issue gives the time of the CI run that ended it.

## 5. CI on two cores

CI's limit is 120 minutes, and a machine may have only 2 cores, so the whole
run must stay under 200 CPU-minutes. `.ci/run` prints the core count and
the user and system CPU time of everything that `make test` waited for.
Two benches spent time that their figures do not need.

- The offset search of qoffset ran with a 2 ns largest step, so most of its
  time points lay in the quiet reset phases between decisions. A 10 ns
  largest step leaves the decisions to the step control. One sample at tt
  (seed 1, the deck that signoff wrote, rerun with `rusage traniter` after
  each transient) took 28214 Newton iterations over its 12 transients
  instead of 43399. The 30 samples at tt (`signoff sim signoff/ampwell.toml
  qoffset --corner tt --samples 30 -j 2`, extracted quantiser) took 8.0
  user CPU-minutes instead of 11.9 and gave a sigma of 5.805 mV instead of
  5.803 mV. Every sample's offset stayed the same or moved by one search
  step (0.049 mV), four of the 30.
- signoff/quantiser.toml holds only the resolve row, but ran the whole
  quantiser bench, with its sign, well current and junction runs. Its
  bench is now bench/quantiser_resolve.sp, the trip search and the resolve
  run alone, which bench/quantiser.sp includes as well. At tt the three
  resolve runs gave the same trip points and resolve times to the last
  digit (51.226, 48.294 and 47.296 ns) at 38.5 CPU-seconds a run instead
  of 64.
- The offset search now takes ten halvings of +/-0.2 V instead of twelve,
  which leaves each trip point within 0.2 mV. The same sample took 23328
  Newton iterations instead of 28214, and its offset moved from -0.879 mV to
  -0.781 mV, against the 40 mV limit on the sigma of such offsets.
- The quantiser bench's sign run at 10 mV reads only the sign of each
  decision, and now runs with a 2 ns largest step like the searches. At tt
  and cmpos = 0.5 it gave the same sign errors (0), resolve time
  (48.294 ns), well current and forward bias, at 56 CPU-seconds a run
  instead of 64.
- The modulator's configuration runs on one core fewer than the machine
  has, beside the quantiser's on one core. Eight copies of the 20-clock
  speed deck beside three other simulations, on eight cores, each reported
  1.7 times the analysis time of one copy alone; four copies beside the same
  three reported the time of one alone.

## 6. The 10 ns offset search stopped in CI

`.ci/run` of commit f86f269 in a fresh clone ended SIGNOFF FAIL on the
modulator's configuration: qoffset sample 10 at ff_hot stopped with
"Timestep too small" at 1.215 us (trouble with node ibias), the stop of the
failure note on the modulator transient stopping with NaN, so the
quantiser_offset row had 89 of its 90 values. The three CI runs before,
with a 2 ns largest step, had no such stop in 270 samples. The search is
back at a 2 ns largest step, and keeps its ten halvings. That run also took
15988 s of user CPU (266 minutes) on 8 cores, over the 200 minutes that a
two-core machine allows, with the test-mode deck in Icarus stopping at
37.9 us. Summed from the run folders' times: the nine DC runs 7552 s, the
agreement runs 2442 s, qoffset 1544 s, quantiser 1028 s, startup 811 s, the
model runs 336 s, the test-mode run 346 s, clkgen 309 s, and the quantiser's
configuration about 810 s. Each DC run took 300k to 400k Newton iterations
at about 2.4 CPU-milliseconds each, where the 20-clock speed deck alone
takes 1.5 to 2.0, so the 29 segment loads of each run are a lead for the
next cut; they were not timed alone.

`.ci/run` of commit af3462e, with the search at 2 ns and ten halvings,
ended green: SIGNOFF OPEN on the modulator's configuration with every
failure on the pending list, SIGNOFF PASS on the quantiser's, both planted
faults of the modulator caught, and `make topcheck` met but for the three
listed test-mode cases. It took 2430 s wall and 14828 s of user CPU (247
minutes) on 8 cores, still over 200. The quantiser offset sigma read
5.80 mV, 5.62 mV and 6.05 mV at tt, ss_cold and ff_hot.

## 7. Two threads in every modulator run

Cause. ngspice 45 here is built with OpenMP and runs two threads unless a
deck sets `num_threads`. The block benches set one thread, but the decks of
the segment chain (the DC, start-up, speed, long, dout, sweep and duty
decks, the agreement's transistor run and the test-mode chain) and three
short decks did not. The 20-clock analog deck (speed_analog at tt, the deck
that signoff wrote, rerun by hand with `rusage all`) took 31.64 s of user
CPU in 16.34 s wall with two threads and 22.78 s in 22.85 s with one, the
same 18309 Newton iterations: two threads cost 39% more CPU for 28% less
wall time. In CI, seven such runs at once put fourteen threads on the
cores, so the DC runs took 2.2 to 2.5 ms per Newton iteration of wall time.

Fix. bench/segments.spice, speed_analog, speed_rtl, testmode_icarus and
wells set one thread, as the block benches did. dc_zero at tt alone
(`signoff sim ... dc_zero --corner tt -j 1`) then took 556 s of user CPU
for the same 335592 Newton iterations as in CI, 1.66 ms each, segment
loads included. Seven copies of the 20-clock deck at once, one thread each,
took 25.6 s to 34.8 s of user CPU each (mean 28.3 s) against 26.1 s alone.
The Makefile's note on eleven copies at 1.7 times the time of one was
measured with two threads a run and is dropped.

method=trap was tried again on the whole decks, one run each (`signoff
sim` of dc_zero at tt, dc_neg at ss_cold and dc_pos at ff_hot, in a copy
with `.options method=trap`). It took 36% to 40% fewer Newton iterations
(199791 against 335592 at tt), gave the same ones densities at tt and
ss_cold and 0.749576 against 0.749637 at ff_hot, and 121.36 uW against
121.24 uW. But DOUT, the kit's flip-flop after the bit, lost its clocked
behaviour: at tt it changed 78 times against 147 with gear, missed about
70 rising CLK edges and changed 10 times 20 ns to 40 ns after one, so 92 of
287 clocks held the wrong DOUT (1 with gear). trap is not used.
`.options itl4=30` changed no Newton iteration count, so no time point is
rejected for Newton's iteration limit; the rejected points are rejected
for truncation error.

The offset search was also tried starting in the reset phase, so that each
of its transients ends after four decisions instead of four and a half
(`signoff sim signoff/ampwell.toml qoffset --corner tt --samples 30`, in a
work copy of commit c2235bc). Sample 20 stopped with "Timestep too small"
at 1.002 us (trouble with node ibias), the stop of the failure note on the
modulator transient stopping with NaN, so the change was dropped: a
different sequence of time steps meets that stop in other samples.

## 8. One thread, one transistor run for the agreement, and fewer runs at once

Two cuts went into commit f9393d8: one ngspice thread in every deck
(section 7), and the agreement bench reading the dc_pos run of the same
sign-off run at the same corner, where that run holds the same deck and
netlist, instead of simulating the same 288 clocks again (the same 304979,
315133 and 331545 Newton iterations at tt, ss_cold and ff_hot; the bench
checks the netlist's subcircuits, the header and the input before it reads
the run, and runs its own where any differs). The quantiser's sign row now
runs at the resolve row's three common modes, which dropped the three runs
at the deck's default common mode. Its `.ci/run` in a fresh clone was
green: SIGNOFF OPEN on the modulator's configuration (36 of 47 spec items,
every failure on the pending list, both faults caught), SIGNOFF PASS on the
quantiser's, `make topcheck` met but for the three listed test-mode cases,
and every agreement run read its dc_pos run. It took 2074 s wall and
14378 s of user CPU (240 minutes) on 8 cores.

The agreement's transistor runs went from 2263 s to 279 s, but the DC runs
took longer per Newton iteration than alone: 2.49 to 2.80 ms of wall time
at one CPU each, against 1.66 ms for dc_zero at tt alone (556 s of user
CPU, about 1.5 s of it per segment load). Eight copies of the 20-clock
speed deck at once took 1.22 times the CPU time of one alone, four at once
1.15 times, and the same deck alone took 69.9 s and 78.4 s twenty minutes
apart, so this machine's CPU time per Newton iteration depends on what else
runs. The modulator's configuration now runs at most three simulations at
once beside the quantiser's (two on a two-core machine).

`.ci/run` of commit 0bcd0c1, which runs at most three of the modulator's
simulations at once beside the quantiser's, in a fresh clone with an empty
HOME, was green with the same verdicts and figures: SIGNOFF OPEN on the
modulator's configuration (36 of 47 spec items, every failure on the
pending list, both faults caught), SIGNOFF PASS on the quantiser's, every
agreement run read from its dc_pos run, `make topcheck` met but for the
three listed test-mode cases. It took 3823 s wall and 11661 s of user CPU
(194 minutes) plus 78 s of system CPU on 8 cores, under the 200 minutes. The
margin is small and the figure is not exact: within that one run the DC
runs took 1.89 to 2.62 ms of wall time per Newton iteration, at one CPU
each, the three dc_pos runs at the low end. The wall time, 64 minutes, is
over the 30 minutes that the specification aims at.

## 9. Why CI stays over 45 minutes

The wall time of CI on eight cores is set by how many simulations run at
once, and its CPU time by what each run costs at that load. To bound both,
copies of the 20-clock analog deck (speed_analog at tt, the deck that signoff
wrote at commit 3674060, 18309 Newton iterations each) were run 1, 3, 6 and
8 at a time on this machine, then one alone again, with nothing else
running. Table 9 gives the user CPU time of each copy.

| Copies at once | User CPU seconds per copy | Mean |
|---:|---|---:|
| 1 | 24.92 | 24.9 |
| 3 | 26.53, 25.15, 24.95 | 25.5 |
| 6 | 29.17, 26.40, 26.40, 27.80, 26.60, 26.23 | 27.1 |
| 8 | 29.44, 27.64, 33.74, 27.82, 31.06, 28.71, 31.22, 28.29 | 29.7 |
| 1, again | 26.30 | 26.3 |

Six at once cost each run about 6% more than one alone, and eight at once
about 16% more, on this quiet machine; in CI, with the quantiser's
configuration and its layout checks beside, eight at once cost 24% more
than three (section 8). In CI of commit 0bcd0c1 the modulator's runs summed
to about 177 minutes of run time, 116 of them the nine DC runs, at three at
once. Reaching 45 minutes of wall time needs at least five at once beside
the quantiser's, and by the figures above the 194 CPU-minutes of that run
would become about 200 to 210 at that load (an estimate; no such CI run was
made), past the 200 that a two-core machine allows within CI's 120
minutes. The 200 CPU-minutes are kept, with three runs at once, and the
45 minutes are not met. They wait for a cheaper modulator deck, which the
pending simulation-speed target also asks for.

The largest single cost in the DC runs is testctl's bit path, two
sg13g2_dfrbp_1 flip-flops and an inverter, 70 transistors beside the 266
devices of the analog blocks that the kit's models evaluate through OSDI.
Over the first 3.1 us at tt, before the stop that the speed deck meets, the
analog deck took 6978 Newton iterations and 9.84 s of user CPU, and the
same deck with bench/bitreg.spice 7721 iterations and 13.70 s (both decks
run at once, commit 3674060). The bit path adds 11% to the iterations and
26% to the cost of each one, since the load of every device is evaluated at
every iteration and takes 91% of the analysis time (28.1 s of 30.9 s in the
speed_analog run with `rusage all`). It is the logic that acts during the
run, so it stays.

## 10. CI after the OTA resize

`.ci/run` of commit b71f55d, with OTA 1's input pair resized for noise (OTA
failure note, section 10), in a fresh clone with an empty HOME, was green:
SIGNOFF OPEN on the modulator's configuration (37 of 47 spec items, every
failure on the pending list, both faults caught), SIGNOFF PASS on the
quantiser's, `make topcheck` met but for the three listed test-mode cases.
It took 3238 s wall and 9723 s of user CPU (162 minutes) plus 50 s of
system CPU on 8 cores, with three of the modulator's simulations at once.
The same configuration at commit 0bcd0c1 took 194 CPU-minutes. Little of
the difference is the design: the DC and start-up runs took 3.25 million
Newton iterations against 3.32 million then. The rest is the machine, whose
CPU time per iteration varies between runs (sections 7 and 8), so the margin
under 200 CPU-minutes is not taken as settled.

## 11. A shorter offset search

Cause. The offset search of qoffset ran ten transients for every sample,
each of four and a half clocks, and nearly all of their cost is in those
clocks. One transient of seed 1 at tt (the deck that signoff wrote at commit
b854cde, rerun by hand with `rusage all`) took 3873 Newton iterations, 38 of
them in the operating point, and the ten transients took 11.9 s of analysis
time of the run's 13.4 s of user CPU. A cheaper search therefore needs fewer
decisions, not fewer transients. A ramp resolves a trip point to one of its
steps, so 0.39 mV over +/-0.2 V takes 1024 steps, or 64 for a coarse and a
fine ramp of 32, against 10 tests by halving, and it was not built.

Fix. Each test still follows +0.3 V (test a) or -0.3 V (test b) in the same
four-and-a-half-clock transient at a 2 ns largest step, and each test still
moves its own bound. Only the order of the test points changed. Both tests
start at zero and step away from it to 3.1 mV and then to twice their
distance from zero, until the decision changes, and then halve the interval
that is left. Every test point lies on the grid of ten halvings of
+/-0.2 V, so the search ends in the same 0.39 mV cell and prints the same
offset, the mean of the two cell centres. A trip point in an end cell still
prints 1e4. The number of transients now depends on the larger of the two
trip points, as Table 11 gives, and a sample runs until both tests have
found their cell.

Table 11 gives the transients of one sample for each range of its larger
trip point.

| Larger trip point, magnitude | Transients |
|---|---:|
| up to 3.1 mV | 5 |
| up to 6.25 mV | 6 |
| up to 12.5 mV | 8 |
| up to 25 mV | 10 |
| up to 50 mV | 12 |
| up to 100 mV | 14 |
| above 100 mV, or outside +/-0.2 V | 15 |

Trip points beyond 25 mV, about four times the sigma of Table 12, cost more
than before. The stepping and the end-cell failure were checked on the
control script alone, with the transient replaced by a decision against a
set trip point: -2.5 and -2.5 cells gave 5 transients and -0.977 mV, 28.5
and 27.5 cells gave 8 and 10.94 mV, and both a trip point beyond the range
(+600 and -1000 cells) and one in an end cell (+300.2 and -511.7 cells) gave
15 transients and 1e4.

Both searches were run on the same 30 seeds at each corner, one corner at a
time with two simulations at once (`signoff sim signoff/ampwell.toml
qoffset --corner C --samples 30 --out build/before/qoffset_C -j 2` at
commit d723c3f, the ten-halving search with `rusage totiter` after each
transient, and the same with `build/after/qoffset_C` at commit 99c0a20).
The quantiser is extracted and qlatch is from its schematic. Table 12 gives
the results. The ten-halving search ran 300 transients at each corner.

| Corner | Sigma before and after | Largest difference of one seed | Newton iterations before and after | User CPU before and after | Transients after |
|---|---|---:|---|---|---:|
| tt | 5.8032 and 5.8032 mV | 0.00001 mV | 1115999 and 692141 (38% fewer) | 483.9 and 298.1 s | 186 |
| ss_cold | 5.6246 and 5.6246 mV | 0.0001 mV | 1205451 and 740381 (39% fewer) | 497.4 and 336.2 s | 184 |
| ff_hot | 6.0534 and 6.0534 mV | 0.0001 mV | 1199276 and 778670 (35% fewer) | 456.4 and 355.8 s | 195 |

Every one of the 180 trip points fell in the same cell as before. The
offsets differ only in the last printed digit (-13.6718 against -13.6719
mV for the exact -13.671875 mV), because the ten-halving search carried
rounding into the cell centre. No sample stopped with "Timestep too
small", so the change was kept at its first attempt.

The user CPU at ff_hot fell by only 22% although the iterations fell by
35%, because this machine's CPU time per iteration varies with what else
runs (sections 7 and 8). The 30 ff_hot decks that signoff wrote in both
runs were therefore rerun by hand with ngspice, one deck of each search at
once, and took 553.6 s and 371.5 s of user CPU (33% less) for the same
iteration counts and offsets. Over the three corners the bench took
1437.7 s before and 990.1 s after in the signoff runs, about 7.5
CPU-minutes less. No `.ci/run` was made with the new search.

## 12. A shorter trip-point search in the resolve bench

Cause. The quantiser bench of both configurations (the resolve run alone in
the quantiser's, with the sign, well current and forward-bias runs after it
in the modulator's) first finds the two trip points by 13 halvings of
+/-0.1 V, 13 transients of four and a half clocks at a 2 ns largest step,
and then measures the resolve time in one 0.2 ns run about their mean. At
tt and cmpos = 0 the 13 transients took 54740 Newton iterations and the
resolve run 25236. The trip points lie within 0.8 mV of zero at every
corner, so most of the 13 tests land far from them.

Fix. The search of section 11 now runs here as well. Each test still
follows +0.05 V (test a) or -0.05 V (test b) in the same transient, and
only the order of the test points changed. Both tests start at zero, step
away from it to 8 cells (0.195 mV) and then to twice their distance until
the decision changes, and then halve the interval that is left. A cell is
24.4 uV, one of 13 halvings of +/-0.1 V, so every test point lies on the
grid of the 13 halvings and the search ends in the same cell. A test that
has found its cell runs again at the cell's lower bound while the other one
goes on, so test b keeps a test a before it. A trip point in an end cell or
beyond the range ends in the same end cell as before, and the resolve run
about it fails as before. The largest time step, the integration method and
the tolerances are unchanged. The bench prints the number of search
transients and the Newton iterations after each transient.

Table 13 gives the transients of one run for each range of its larger trip
point.

| Larger trip point, magnitude | Transients |
|---|---:|
| up to 0.195 mV | 5 |
| up to 0.39 mV | 6 |
| up to 0.78 mV | 8 |
| up to 1.56 mV | 10 |
| up to 3.1 mV | 12 |
| up to 6.25 mV | 14 |
| up to 50 mV | 16 to 20 |
| above 50 mV, or outside +/-0.1 V | 21 |

Trip points beyond 3.1 mV cost more than before. The order of the tests
was checked on the control script alone, with each transient replaced by a
decision against a set trip point, for both searches at 84 pairs of trip
points from inside one cell of zero to beyond the range. Every test point
of the new search lay on the grid, and 83 pairs ended in the same cells.
The other pair had a trip point exactly on a grid point (-2870 cells),
which the 13-halving search tested slightly off the grid, because it kept
its bounds as six-digit strings of volts. A circuit's trip point is not
expected that close to a test point.

Both searches were run at each corner, one configuration and corner at a
time with two simulations at once: `signoff sim signoff/quantiser.toml
quantiser --corner C --out build/mine/before_quantiser_C -j 2` and
`signoff sim signoff/ampwell.toml quantiser --corner C --out
build/mine/before_ampwell_C -j 2` at commit e5b4d0f (the 13-halving search
with `rusage totiter` after each transient), and the same with
`build/mine/after_...` at commit 27243c0. The quantiser is extracted and
qlatch is from its schematic. No run stopped with "Timestep too small", so
the change was kept at its first attempt. Table 14 gives the figures, which
both searches printed alike.

| Corner | resolve_ns at cmpos 0, 0.5 and 1 | resolve_ns at cmpos 0 and 85 C | trip_mv at cmpos 0, 0.5 and 1 | sign_errors | Worst well_na | forward_mv at cmpos 0 |
|---|---|---:|---|---:|---:|---:|
| tt | 51.226, 48.294, 47.296 | 61.501 | 0.10986, 0.12207, 0.13428 | 0 | 0.333105 | 329.648 |
| ss_cold | 46.113, 43.608, 42.98 | 55.764 | -0.18311, -0.20752, -0.21973 | 0 | 0.536683 | 371.873 |
| ff_hot | 82.754, 72.246, 68.472 | 82.754 | 0.48828, 0.58594, 0.67139 | 0 | 0.151948 | 266.522 |

Every resolve time, sign error count, well current, supply current and
forward bias is the same to the last printed digit, and so are the resolve
run's t0 and t1 to seven digits. Every trip point fell in the same cell. The
trip points and hysteresis differ only in the sixth digit of the log
(0.109864 against 0.109863 mV for the exact 0.10986328 mV), because the
13-halving search carried the rounding of its bounds into the cell centre.
At ff_hot and cmpos = 0 that digit moved the resolve run's negative input
by 1 nV, and the run took 26018 Newton iterations instead of 26019 for the
same resolve time. At ss_cold and cmpos = 0 it moved the time of the first
output peak in its seventh digit. The ya and yb ranges that signoff lists
are those of other test points, and judge nothing.

Table 15 gives the cost of each run of `signoff sim`, with the user CPU of
the command and its simulations and the search transients of each run in
the order cmpos = 0, 0.5, 1 and 85 C. The modulator's configuration runs the
quantiser bench four times at each corner, the fourth at 85 C for the well
current row (the same circuit as cmpos = 0 at ff_hot). Its sign, well
current and forward-bias runs, which the change does not touch, took
171854, 171539 and 178762 Newton iterations at tt, ss_cold and ff_hot,
counted in hand reruns of the decks that signoff wrote with the search and
resolve run cut out, which printed the same figures.

| Configuration | Corner | Transients after | Newton iterations before and after | User CPU before and after |
|---|---|---|---|---|
| quantiser | tt | 6, 6, 6 | 227154 and 143704 (37% fewer) | 108.5 and 66.6 s (39% less) |
| quantiser | ss_cold | 6, 6, 6 | 227467 and 146944 (35% fewer) | 116.6 and 86.5 s (26% less) |
| quantiser | ff_hot | 8, 8, 10 | 227649 and 175028 (23% fewer) | 99.1 and 78.8 s (20% less) |
| ampwell | tt | 6, 6, 6, 6 | 474918 and 363155 (24% fewer) | 237.8 and 166.7 s (30% less) |
| ampwell | ss_cold | 6, 6, 6, 5 | 468212 and 360937 (23% fewer) | 239.1 and 167.9 s (30% less) |
| ampwell | ff_hot | 8, 8, 10, 8 | 482297 and 410312 (15% fewer) | 245.7 and 201.9 s (18% less) |

Over both configurations and the three corners the bench took 2107697
Newton iterations before and 1600080 after (24% fewer), and 1046.7 s of
user CPU before and 768.4 s after (27% less, about 4.6 CPU-minutes of each
CI run). The saving is under 20% of the bench's time at ff_hot in the
modulator's configuration, where the larger trip point of each run lies
at 0.57 to 0.79 mV and takes 8 to 10 transients. The eight ff_hot decks of
that configuration, rerun by hand with ngspice, one deck of each search at
once, took 229.1 s before and 192.3 s after (16% less) for the same
iteration counts and figures. A first step of 16 cells instead of 8 would
take 78 instead of 81 transients over the modulator configuration's twelve
runs, counted by the search's rules from their trip points, and was not
adopted. No `.ci/run` was made with the new search.

## 13. The agreement's own transistor runs

The agreement bench no longer reads the dc_pos run of the same sign-off run
(design review record, D4), so CI runs the 288-clock modulator deck three
more times. `.ci/run` of commit e51c7a8 in a fresh clone with an empty HOME
was green: SIGNOFF OPEN on the modulator's configuration (44 of 55 spec
items, every failure on the pending list, both faults caught), SIGNOFF PASS
on the quantiser's, `make topcheck` met but for the three listed test-mode
cases, 298 unit tests passed. It took 4709 s wall and 13597 s of user CPU
(227 minutes) plus 115 s of system CPU on 8 cores, over the 200 minutes.
For its first 21 minutes three test-mode chain runs, and later for 12
minutes one agreement run of the planted fault, ran beside it on one core
each, so some of that time is load; the nine DC runs took 3.13 million
Newton iterations in 102 minutes of run time (1.96 ms each).

Table 16 gives the run time of each bench, from the first to the last file
of each run folder, three runs at once.

| Bench | Runs | Minutes |
|---|---:|---:|
| dc_neg, dc_zero, dc_pos | 9 | 102.2 |
| agreement | 3 | 41.7 |
| qoffset | 90 | 18.6 |
| startup | 3 | 9.0 |
| quantiser | 12 | 8.5 |
| model | 3 | 8.2 |
| ota_loop, with its post command | 34 | 7.7 |
| testmode (Icarus deck, stopped at 49.6 us) | 1 | 5.6 |
| clkgen, flow, switches, lshift, ota_offset, wells, logic | | 9.1 |

The agreement's three runs are the increase, about 35 CPU-minutes with
their characterisation and clkgen runs, against 12 given back by the
shorter searches of sections 11 and 12. No other cut was found that keeps
every check, so the 200 CPU-minutes wait for a cheaper modulator deck, as
the 45 minutes of section 9 do.
