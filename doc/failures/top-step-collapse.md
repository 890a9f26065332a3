# Modulator transient stops with NaN in the Newton iterate

## 1. What was seen

Every top-level deck could stop with "Timestep too small ... trouble with
node ibias" after anywhere from 23 to 1,754 clocks, at every corner, with
or without the logic in the deck. The stop repeats exactly when the deck is
rerun and moves when anything changes the step sequence.

## 2. Mechanism

The runs below are from the 20-clock speed deck with its logic removed,
lengthened to 30 us, at tt (it stops at 9.01226 us), rerun in plain ngspice.

- ngspice names the first node of its matrix that fails the convergence
  test, not the node at fault. With the bias and clock generator instances
  swapped in the top level, the same deck stopped at the same time with
  "trouble with node xdut.xclk.clkb", the clock generator's first node.
- With `set ngdebug` the same stop reads "non-convergence, node ibias is
  nan". The whole Newton iterate is NaN.
- The last accepted step was 3.24 ns long. In it the set-reset latch had
  begun to flip (q from 0.85 V to 0.65 V), driven by a quantiser output that
  rises at about 10 mV/ns through the latch's threshold after a decision on
  a small x2. The next attempt failed, and so did every step cut after it,
  down to 1.25e-20 s, with 1,313 Newton iterations spent on that one time
  point. The iteration limit itl4 (3, 5 or 100) changed nothing.
- A breakpoint placed 0.5 ps after the last accepted point forces the next
  step to be small while it still starts from the accepted solution. With
  it the deck ran past the stop to its end.
- After a failed attempt ngspice cuts the step but starts the next Newton
  iteration from the last iterate of the failed one. The kit's MOS and rppd
  models run through OSDI and are evaluated at that iterate, with no
  predictor of their own. Once an attempt has left NaN in the iterate, no
  smaller step can recover, whatever its size.
- The same poisoning stops the operating point. At ss_cold the first
  direct iteration of the DC decks left NaN, and gmin stepping, source
  stepping and the transient operating point all failed from it.

The node ibias, the rppd resistors and method=trap, named by earlier runs,
only moved the step sequence. Each setting tried below changes where a
Newton attempt fails, not whether one is fatal.

## 3. Settings tried

Runs of up to 1,024 clocks at zero input with the bit path as kit flip-flops
(bench/long.sp without its length), one change at a time. A figure is the
time of the stop, or "ran" for a run that reached its end.

| Setting | tt | ss_cold | ff_hot |
|---|---|---|---|
| gear, as the decks were | 9.0 us (no logic) | operating point NaN | 56.7 us |
| method=trap | 20.4 us | 49.6 us | not run to its end |
| gear, TMAX 1 ns | not run to its end | 22.3 us | 7.9 us |
| gear, TMAX 0.5 ns | not run to its end | 21.5 us | 60.6 us |
| gear, TMAX 1 ns, chgtol 1e-15 | 37.3 us | 10.6 us | 39.5 us |
| gear, chgtol 1e-16 | 1.37 us | operating point NaN | 11.0 us |
| buffered latch inputs, gear | not run to its end | 4.33 us | 15.3 us |
| buffered latch inputs, TMAX 0.5 ns | | 23.9 us | 12.1 us |
| buffered latch inputs, chgtol 1e-16 | 76.2 us | ran | 148.9 us |
| buffered latch inputs, chgtol 1e-17 | | 8.4 us | 363.1 us |

"Not run to its end" marks a run ended by hand to free the machine before
it stopped or finished. The one run that reached 1,024 clocks had a stop at
every other corner, so no setting was taken.

Every setting in the table above cost Newton iterations without removing the stop.
On the 20-clock deck at tt, chgtol 1e-16 with buffered latch inputs took
2,225 iterations per clock and chgtol 1e-15 1,674, against 1,308 for the
deck as it was. None of them is kept.

## 4. Where the first wild iterate comes from

The 30 us speed deck that stops at 33.2364 us at tt (bench/speed_analog.sp
lengthened, reproduced exactly on each rerun) was run again with a probe on
every node: a Verilog-A device of no current, compiled with OpenVAF, that
prints its node voltage at each evaluation where it leaves -2.5 V to 2.5 V.
The probes did not move the stop.

- Iterates outside the rails are common and harmless. The probes printed
  2,619 times, the operating point's Newton iterations reaching -7,294 V,
  and tens of transient time points before the stop had an iterate past
  2.5 V and still converged.
- The fatal attempt was a 6.8 ns step, twice the 3.4 ns step before it,
  which the truncation error allowed. In it the set-reset latch completes
  its flip (qb had gone from 0.893 V to 0.792 V over the last two accepted
  steps, driven by a quantiser output rising at about 10 mV/ns). The first
  iterate put the latch outputs d and db at -406 V and +318 V, the level
  shifter's inner nodes at up to 3,795 V, and the next iterate at up to
  5e6 V.
- A single kit NMOS, its four terminals held at random voltages of 1 V to
  1 MV of either sign, failed in 3 of 40 operating points. The one rerun by
  hand (source 70.7 kV, drain 1.84 kV, gate 29.6 V, bulk -2.7 V) returns
  NaN currents. The rppd resistor gave finite currents in all 40 cases.

So the MOS model turns a divergent iterate into NaN, and ngspice then
retries from it. The latch nodes carry less than 1 fC, well under the
default charge tolerance of 10 fC, which is why the truncation error let the
step double while the latch began to flip.

## 5. The fix: continue from the last checkpoint

A restart from the last accepted solution, which ngspice does not do by
itself, is done by the benches:

- bench/segments.spice runs the transient, pausing every 1 us of simulated
  time to write the accepted solution as .ic lines (wrnodev). After a stop,
  ampwell.restart writes the same deck with that checkpoint as its initial
  state and every timed source shifted by the time reached (parameter t0;
  a pulse with a negative delay starts inside its cycle), and the run goes
  on. A stop before any new checkpoint is retried with the largest step
  halved. The run gives up after 50 restarts, a limit by count.
- A deck with .ic lines cannot pause and go on: ngspice's job runner applies
  the .ic values again on every resume, and the first step after the resume
  then fails from the initial state. Seen at tt on dc_pos: every restarted
  segment stopped at its first resume. After the first stop the run therefore
  goes on in segments of 2 us, each ended by its own checkpoint and started
  as a new restart.
- Nothing in the circuit, its models or any tolerance changes. What a restart
  costs: one parse of the deck and one operating point with every node held
  at its checkpoint value (with the first 2 ns, 145 Newton iterations at
  tt), a first step of
  backward Euler, and node voltages rounded to 6 digits (1 uV) at the
  checkpoint.
- ampwell.waveform.read_segments joins the segments' tables on one time
  axis, each segment up to the start of the next. A restarted segment's
  first row, its operating point, is left out: the .ic lines hold every node
  there, so the sources carry no current (VDD's current read 0 against
  131 uA in the run that went on).
- The continuation was checked against the run it replaces. In dc_pos at
  tt (signoff sim, extracted quantiser, other blocks schematic) the first segment
  went on for 123 ns past its checkpoint at 53.0408 us before it stopped,
  and the restarted segment covers the same 123 ns. Past its operating point
  the two agree within 16 nA on VDD's current (which spans 243 uA there),
  within 0.7 nA after the first 0.2 ns, and within 1.1 uV on the bit.

signoff voids every run whose log holds "Timestep too small", also one that
went on to its end from a checkpoint. The rows of the DC and start-up decks
therefore stay on the pending list as "tool:" rows, and the own check
`make topcheck` (ampwell.topcheck) reads signoff's run folders after each
sign-off run, joins the segments with the benches' own post commands and
holds each figure to its row's limit. It runs in `make test`.

## 6. What else changed and what is open


- The DC, start-up and speed decks give the operating point a starting
  state (.nodeset on the decision, both latches, the integrator outputs and
  testctl's bit path). The first direct iteration still fails, but it no
  longer leaves NaN, and gmin stepping (tt, ff_hot) or the transient
  operating point (ss_cold) then converges.
- The bootstrapped switch's isolated p-well was first entered as the kit's
  isolbox. With it the dc_zero deck stopped with the trouble named at the
  inner node of its dpwdnw diode (62.5 us at tt, 33.4 us at ff_hot), the same
  stall that the quantiser's well diode once caused. The well is now held as
  its junction capacitance, 25 fF.
- With both changes a dc_pos run at tt still stopped at 43.2 us, which led
  to the continuation of section 5.
- Runs with the continuation (signoff sim, extracted quantiser, other blocks
  schematic, one core each, before
  the sign-off run): dc_pos at tt went on after 3 stops (the first at
  53.16 us) to its end with a ones error of 0.003997 and 121.2 uW; dc_neg at
  tt after 5 stops (the first at 1.37 us) with 0.000061; dc_pos at ff_hot,
  which no earlier run had finished, after 3 stops with 0.006177; startup
  at ss_cold after 1 stop, settled in 2.691 us.
- In the sign-off run of commit 2e090b7 (.ci/run in a fresh clone) all
  seven DC runs that started reached their ends, after 0 to 5 restarts each.
  dc_neg and dc_zero at ss_cold failed their operating point: gmin stepping,
  source stepping and ngspice's transient operating point all went on from a
  NaN iterate, as in the earlier sign-off run. Rerun by hand with nodesets
  on every node from the tt operating point, the direct iteration and the
  stepping still fail, but the transient operating point converges. Those
  nodesets are not in the decks yet.
- Open: the test-mode deck runs testctl as RTL in Icarus through d_cosim.
  A continued segment was tried with the RTL in a bench wrapper that logged
  its registers and loaded them again (checked in Icarus alone, where the
  shifted-out code and TDONE matched the uninterrupted run). In ngspice the
  second circuit's Icarus instance did not start ("This VVP simulation has
  already run and can not be reused"), and the logic went unconnected, so
  the wrapper was dropped and ampwell.restart refuses a deck with d_cosim.
  The test-mode deck still stops. `make long` has not been run to its end
  with the continuation.

## 7. Later change: every segment a transient of its own

Since commit 2341b7d the modulator decks start from .ic lines on the
integrators' summing nodes (failure note on the modulator decks starting
with both integrators at VDD). ngspice applies .ic lines again whenever a
paused transient resumes, so the first segment can no longer pause every
1 us. Every run is now a chain of 4 us transients, each started from the
last solution of the one before, and a segment that stops runs again from
its start with half the largest step; the first segment runs again from the
deck's own starting state. The continuation itself is the one of section 5.
