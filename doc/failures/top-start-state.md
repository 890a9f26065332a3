# Modulator decks start with both integrators at VDD

## 1. What was seen

- In the sign-off run of commit 2e090b7, dc_zero at tt gave a ones density
  of 0.481 (error 0.0187, limit 0.02). Its blocks of 32 clocks read 0.406,
  0.5, 0.438, 0.469, 0.438, 0.531, 0.5, 0.5, 0.5: low for the first 200
  clocks, then exact.
- dc_neg at ff_hot gave 0.202 against 0.25 (error 0.0476), low in every
  block.
- dc_neg and dc_zero at ss_cold never started. Every method of the
  operating point failed: gmin stepping, source stepping and the transient
  operating point.

An ideal difference-equation run of the loop of Ampwell Architecture,
section 1, over the same 288 clocks with the same triangular weighting gives
errors under 0.0002 at every input from -0.9 to +0.9 of full scale. The
errors are the circuit's, or the deck's.

## 2. Cause

The operating point that ngspice found at tt (the "Initial Transient
Solution" of that run) had:

- both integrators' outputs at VDD (x1p = x1n = 0.8999 V, x2p = x2n = 0.899 V);
- the OTA summing nodes at 0.55 V, with the PMOS input pairs (whose VCMI is
  0.10 V) off;
- D and DB both at 0.578 V, the quantiser and the set-reset latch
  metastable.

The summing nodes have no DC path. In either phase they see only capacitor
plates, open switches and the OTA gates. At DC the gate leakage of the input
pair carries them towards the tail, the pair turns off, and the outputs go
to the rail. That is a valid DC solution, and the only one that ngspice
finds. The deck's node sets (outputs at VDD/2, D = 1) did not change it.
Node sets on the summing nodes and on the OTAs' inner nodes were tried at ss_cold
well, and did not change it either: node sets only steer the first Newton
iterations, and the working state is not a DC solution.

## 3. Fix

The modulator decks now start from .ic lines on the four summing nodes, at
0.1 V (VCMI is 0.092 V to 0.111 V over the corners), and on the decision
nodes (D = 1). The node sets on the outputs stay. With these lines the
transient operating point converged by dynamic gmin stepping at all three
corners, with the outputs at 0.424 V (ss_cold), 0.449 V (tt) and 0.496 V
(ff_hot), within 2 mV of VDD/2.

ngspice applies .ic lines again whenever a paused transient resumes. So the
first segment of a run can no longer pause every 1 us to write a checkpoint.
Every run is now a chain of 4 us transients, each started from the last
solution of the one before (bench/segments.spice); a stop runs the segment
again from its start. Each boundary costs about 1 s of parsing and an
operating point, against about 30 s for the segment.

## 4. Result

`signoff sim signoff/ampwell.toml BENCH --corner C`, schematic with the
extracted quantiser, figures from the joined segments. The middle column is
the .ic start at commit 2341b7d, still read at DOUT; the last is commit
dbb7a68, which reads the decision at the bit (failure note on false
flip-flop flips), read by `ampwell.post` of commit c57fd3f.

| Run | Sign-off run of 2e090b7 | .ic start, DOUT | .ic start, bit |
|---|---|---|---|
| dc_zero tt | 0.0187 | 0.0055 | 0.000000 |
| dc_neg ff_hot | 0.0476 | 0.0059 | 0.00030 |
| dc_zero ss_cold | did not start | 0.0027 | 0.000000 |
| dc_neg ss_cold | did not start | not run to its end | 0.000000 |

At ss_cold, dc_pos and dc_neg read low through DOUT in the middle column's
runs, while D had the right density; that was the bit-path flip-flops
flipping falsely, not the loop.

## 5. The switches bench

signoff noted that the switches bench's operating point converged only
through ngspice's transient fallback. At ss_cold, gmin and source stepping
failed. Its four Cs1 plates float at t = 0, with ck and p2d low. Without the
reference-switch blocks the direct Newton iteration converged. With .ic
lines at VCM on the four plates, it converged directly at all three corners
(`signoff sim ... switches` at commit bf7fecf plus that change), and the
bench's figures were unchanged to four significant digits: on-resistances
0.295 / 0.194 / 0.158 kohm and 2.10 / 1.10 / 0.655 kohm, and oxide
0.873 / 0.951 / 1.013 V at ss_cold / tt / ff_hot.
