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

## 4. What changed and what is open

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
- With both changes a dc_pos run at tt still stopped at 43.2 us, so the DC,
  test-mode and start-up rows stand open in the pending list with this
  mechanism. A fix needs either voltage limiting in the kit's compiled MOS
  model or a retry in ngspice that starts from the last accepted solution.
  Neither can be changed by this project.
