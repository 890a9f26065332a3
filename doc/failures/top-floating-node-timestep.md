# Modulator transient stops with "Timestep too small"

The first full sign-off run stopped three of the nine DC modulator runs with
"Timestep too small ... cause unrecorded" and a last step of 1.25e-19 s:
dc_pos at ff_hot at 4.334 us, dc_pos at ss_cold at 38.867 us (exactly on a
falling CLK edge) and dc_zero at tt at 102.76 us. A rerun of each saved deck,
with its copy of the Icarus image, stopped at exactly the same time, so the
failure is deterministic. The decks had been moved from `tran 1n` to
`tran 100n` to let the circuit set its own steps, and the earlier runs that
passed at 100 ns only missed the fault by the step sequence.

Three changes were tried on the saved decks. Raising the iteration limit per
time point (itl4=100) stopped at the same time. A 1 Tohm shunt on every node
(rshunt=1e12) passed the ff_hot point but stopped dc_zero at tt at 45.1 us
instead. A 2% band on the logic input bridges passed ff_hot and tt but
stopped ss_cold at the same CLK edge. No device was named as the cause, which
points at the step control and not at a device that fails to converge.

ngspice takes the print step of `tran` as the largest step when no TMAX is
given and derives its smallest allowed step from it, so a 100 ns print step
raised the floor by a factor of 100 over the first decks. With `tran 10n`
every saved deck ran past its failing time, and the dc_zero deck at tt ran
to its end with the same figures as before (ones density 0.5, 120.8 uW). An
earlier 20-clock comparison on a netlist with a behavioural clock generator
had put 10 ns at 2% more CPU time than 100 ns. Every top-level deck now gives
10 ns.

## Second stop, at 10 ns

The next sign-off run stopped dc_neg and dc_pos at tt with the same message,
now with a last step of 1.25e-20 s, at 30.89 us and 87.53 us. Both times lie
about 30 ns after a rising CLK edge, where the decision reaches the logic
through the level shifter, and the earlier tt stop sat at the same place.
The floor had only moved with the print step, so the step was collapsing at
a crossing of an input bridge of the logic, whose low and high thresholds
were both set to half of VDDD. The bridges now switch in a band from 49% to
51% of VDDD. A 4-bit counter on a CLK with 10 ns edges through such a bridge
counted exactly one edge per clock in Icarus, so the band adds no edge. The
saved dc_neg and ss_cold dc_pos decks then ran past their failing times.

## Third stop, at ff_hot, and the test-mode code

With the band and the 10 ns step, the sign-off run of commit da4585d ran every
DC deck at tt and ss_cold to its end, but all three at ff_hot stopped, at
53.95 us, 98.86 us and 102.77 us, again 36 ns to 40 ns after a rising CLK
edge. A rerun of the saved dc_neg deck stopped at 53.95 us again. The same run
gave a test-mode code of 20 against 0 counted, with TDONE rising at edge 1027
instead of 1058, where the run before the band gave 0 against 0. Neither cause
is found yet, and both rows stand open with these figures. A likely cause of
the test-mode fault, not yet tested, is that a time point that falls inside
the band hands X to Icarus on CLK, where a change from 0 to X and one from X
to 1 each count as a rising edge, so some clocks count twice. The next step
is a single threshold on CLK, RST_N and TEST, with the band kept on the bit
alone, which is sampled well away from its own edges.
