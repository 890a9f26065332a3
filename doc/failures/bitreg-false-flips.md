# DOUT flip-flops flip with no clock edge in the simulation

## 1. What was seen

After the start-state fix (failure note on the modulator decks starting with
both integrators at VDD), dc_pos at ss_cold still read low: blocks of 32
clocks at 0.625, 0.688, 0.688, 0.75, 0.781 against 0.75. dc_neg at ss_cold
read 0.219, 0.156, 0.219, 0.188 against 0.25.

The same deck was rerun with most node voltages written (72 us, commit
2341b7d, ss_cold, +0.5 of full scale). Over clocks 8 to 70:

- D at the quantiser, and the level-shifted bit, had a ones density of
  0.758. The loop was converting correctly, and the first integrator held
  its expected 0.245 V.
- DOUT had 0.694.

## 2. Cause

DOUT differed from the decision in 4 of 70 clocks. In each, the output
flip-flop (sg13g2_dfrbp_1) changed state inside one time step of 1.6 ns to
2.2 ns, with CLK high and its D input (bit_c) unchanged: once with nothing
else switching, and three times in the step in which the quantiser decided
and D fell. In one of these the capture flip-flop flipped too.

No circuit does this. The flip-flops' inner nodes and their 3 fF loads carry
under 1 fC, below ngspice's chgtol of 1e-14 C, so the truncation-error
control does not see them switch. The step stays long across a quantiser
decision, and the Newton solution for that long step can land in the
flip-flop's other stable state, which satisfies the same equations. This is
the mechanism of the failure note on the modulator transient stopping with
NaN, with a wrong solution in place of a NaN one.

## 3. Attempts

A tighter chgtol lets the truncation-error control see the flip-flops'
nodes. The same 30 us run of dc_pos at ss_cold (commit 2341b7d, with the
option added to the deck):

| chgtol | DOUT against D over the run (about 70 clocks) | Time per 4 us segment |
|---|---|---|
| 1e-14 (default) | 4 false flips in 70 clocks | 47 s |
| 1e-15 | 2 false flips | 60 s |
| 1e-16 | none | 80 s |

(Segment times with eight simulations sharing the machine; they are not
exact.) The 20-clock speed deck with the bit path (tt) counted the cost in
Newton iterations, which repeat exactly: 20197 iterations and 3180 accepted
points with the default, 43902 and 8889 with chgtol 1e-16. With 3e-16 that
deck stopped at 3.55 us (it has no continuation). In the DC decks, chgtol
1e-16 made each 4 us segment take about 90 s instead of about 32 s on the
loaded machine, which would have put each DC run near 45 minutes.

## 4. Fix

The DC decks now read the loop's decision at bit, the level-shifted D that
the capture flip-flop samples, just before each falling CLK edge. That is
the sequence that testctl's bit path moves to DOUT one clock later, and it
is the figure of the rows. The flip-flops stay in the decks as testctl's bit
path and its load, with ngspice's default chgtol, and ampwell.post prints
dout_mismatches, the number of clocks in which DOUT differs from the bit it
should show. It gates nothing, because a false flip is the simulator's. In
the run above the bit settled about 145 ns before each falling edge, so the
capture has a wide setup margin there; other corners were not measured.

The test-mode deck, with testctl as RTL, has no flip-flops in the circuit.
Its set-reset latch and quantiser latch have small nodes too, so a false
flip there cannot be ruled out; none was looked for.

## 5. DOUT at the fine tolerance

`make dout` runs bench/dout.sp, the DC deck with chgtol 1e-16, once at each
corner at the input of one DC bench, and holds each stage to the quantiser's
decision just before each falling CLK edge: the set-reset latch's D against
the sign of setp - setn, the bit against D, and DOUT, one clock later,
against the bit. In the runs of commit 9ea19c0 (`make dout`, extracted
quantiser, other blocks schematic, read from the joined segments) every
count was 0:

| Run | Restarts | Undecided | Latch | Bit | DOUT | Ones error at DOUT | Newton iterations |
|---|---:|---:|---:|---:|---:|---:|---:|
| dc_neg input, ss_cold | 2 | 0 | 0 | 0 | 0 | 0.000000 | 733452 |
| dc_zero input, tt | 1 | 0 | 0 | 0 | 0 | 0.000000 | 680143 |
| dc_pos input, ff_hot | 0 | 0 | 0 | 0 | 0 | 0.000484 | 612103 |

So with the flip-flops' nodes under the truncation-error control, DOUT
carries the decision in every clock, and neither the set-reset latch nor the
level shifter flipped on its own. The mismatches of the DC decks at the
default tolerance are the simulator's. The three runs took 85 CPU-minutes
together, on a machine shared with about five other simulations.
