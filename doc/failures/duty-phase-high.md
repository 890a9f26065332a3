# Phase high time under 175 ns with the CLK duty off 50%

## 1. What was seen

The clock generator was run with its modulator loads at CLK duty cycles from
40% to 60% (`signoff sim signoff/ampwell.toml duty_clkgen --corner C --at
duty=...`, schematic, on the decks of commit a88b815 with the duty parameter
added). The bench is a copy of the clkgen bench whose clock and measurement
windows follow the duty, and at 50% it printed every figure of the clkgen
bench unchanged at tt. The row clock_high (shortest phase high time, at least
175 ns) was missed at every duty tried outside 48% to 51.5%:

| CLK duty | CLK high | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 39.9% | 155.86 ns | 148.46 ns | not run | not run |
| 40.1% | 156.64 ns | 149.24 ns | not run | not run |
| 45% | 175.78 ns | 168.38 ns | 163.68 ns | 170.57 ns |
| 47% | 183.59 ns | 176.19 ns | 171.49 ns | 178.38 ns |
| 48% | 187.50 ns | 180.10 ns | 175.39 ns | 182.29 ns |
| 50% (clkgen bench) | 195.31 ns | 186.54 ns | 180.92 ns | 189.30 ns |
| 51.5% | 201.17 ns | 180.68 ns | 175.07 ns | 183.44 ns |
| 53% | 207.03 ns | 174.82 ns | 169.20 ns | 177.58 ns |
| 55% | 214.84 ns | 167.01 ns | 161.39 ns | 169.77 ns |
| 60% | 234.38 ns | 147.48 ns | 141.86 ns | 150.24 ns |

The runs at exactly 40% stopped (failure note on the clock generator bench
stopping at 40% duty). Every other figure of the bench held its row at every
duty that ran to its end: the gaps, delayed falls, edges and dac_hold stayed
within 4 ps of their 50% values, and test_errors stayed 0.

## 2. Cause

Phase 1 follows CLK high and phase 2 follows CLK low, each shortened by the
non-overlap gap and the delayed fall of the other phase. That loss is set by
the circuit and does not depend on the duty: 7.4 ns for phase 1 and 8.8 ns
for phase 2 at tt, 12.1 ns and 14.4 ns at ss_cold, 5.2 ns and 6.0 ns at
ff_hot, from the runs above. Any change of the CLK high time therefore comes
straight off one phase. At ss_cold a 50% clock leaves only 5.9 ns over the
175 ns target, so the phase-1 side needs CLK high of at least 187.1 ns and
the phase-2 side CLK low of at least 189.4 ns.

## 3. The whole modulator off 50%

The whole modulator was run at tt with CLK high for 40% and 60% of the
period, three DC inputs each (`signoff sim signoff/ampwell.toml duty --corner
tt --at duty=0.4 --at fs=-0.5,0,0.5`, and the same at 0.6, extracted
quantiser, other blocks schematic), with the figures read from the joined
segments by `python3 -m ampwell.post`. Every run reached its end, and every
ones error was 0.000061 or less, with power from 120.8 uW to 121.4 uW. The
loop therefore converts correctly at tt with phases as short as 148 ns, and
the 175 ns target, not the conversion, sets the duty range. The whole
modulator was not run off 50% at ss_cold or ff_hot.

## 4. Outcome

No circuit change. The datasheet gives CLK high from 187.5 ns to 201.2 ns
(48% to 51.5% of the period) as the range over which every row holds, which
the runs at 48% and 51.5% show at every corner, and gives the whole-modulator
results at 40% and 60% at tt beside it. A wider range would need a shorter
gap and delayed fall at ss_cold, or a target for the phase high time that
the integrators' settling justifies at the shorter phase.
