# Clock generator bench stops at 40% duty

## 1. What was seen

The duty_clkgen bench (the clkgen bench with the CLK duty as a parameter,
schematic) stopped with "Timestep too small" at a duty of exactly 0.4 at all
three corners, each time at the start of a falling CLK edge:

| Corner | Stop | Step | Node named |
|---|---|---|---|
| tt | 3.28125 us (clock 8) | 1.25e-22 s | vss#branch |
| ss_cold | 2.10937 us (clock 5) | 1.25e-22 s | vss#branch |
| ff_hot | 2.10937 us (clock 5) | 1.25e-22 s | vss#branch |

The tt run stopped at the same time in two separate `signoff sim` runs. The
same bench ran to its end at 39.9% and 40.1% at tt, and at 45%, 47%, 48%,
50%, 51.5%, 53%, 55% and 60% at every corner.

## 2. Cause

The tt run's deck, rerun in plain ngspice with `set ngdebug` and its
transient cut to 3.3 us, printed "non-convergence, node vrefp is nan" before
the stop, after 151,138 Newton iterations and 33,737 accepted time points.
The whole Newton iterate is NaN, which is the mechanism of the failure note
on the modulator transient stopping with NaN: once an attempt leaves NaN in
the iterate, every smaller step fails from it. Why the exact 40% clock meets
it at every corner, and 39.9% and 40.1% do not, was not found.

## 3. Outcome

The bench runs as one transient, with no continuation from a checkpoint, so
its 40% figures are those of 39.9% and 40.1% (shortest phase high time
148.46 ns and 149.24 ns at tt). The whole-modulator runs at 40% run as a
chain of segments and went on after their stops, so the ones-density and
power figures at 40% are complete.
