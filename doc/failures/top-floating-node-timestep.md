# Modulator transient stops on floating nodes

The first full sign-off run stopped three of the nine DC modulator runs with
"Timestep too small ... cause unrecorded": dc_pos at ff_hot at 4.334 us,
dc_pos at ss_cold at 38.87 us and dc_zero at tt at 102.76 us. The same decks
had run to the end before two small changes (the bootstrapped switch's well
estimate raised from 6 fF to 9 fF, and wire loads added on the phase
complements), which moved the step sequence. A rerun of the saved ff_hot deck,
with its Icarus image, stopped at exactly the same time, so the failure is
deterministic. Raising the Newton iteration limit per time point (itl4=100)
did not help: it stopped at the same time again.

Several nodes have no DC path in part of the cycle: the left plates of the
sampling capacitors between the sampling and reference phases, and the
internal nodes of an open bootstrapped switch and of the quantiser's drain
isolation. Their only conductance is junction leakage, so the matrix is
nearly singular there and a small disturbance at an edge drives the step to
nothing.

The fix puts a 1 Tohm shunt from every node to ground in each top-level deck
(`rshunt=1e12`). It draws 1 pA per volt, which moves a 2 pF plate by 0.1 uV
in one phase and adds under 1 pA to each quantiser input against the 200 nA
well-current row. The saved decks then ran past their failing times.
