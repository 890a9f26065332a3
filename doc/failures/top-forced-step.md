# Top-level runs held to 1 ns steps

The first top-level decks called `tran 1n ...` with no maximum step. ngspice
takes the print step as the largest time step when TMAX is not given, so the
run was held to 1 ns steps whatever the circuit needed. A 20-clock run at +0.5
of full scale, with the schematic blocks and a behavioural clock generator
standing in, took 27.9 CPU seconds (1.39 s per clock).

With `tran 100n ...` the steps follow the truncation error alone: the same run
took 17.3 CPU seconds, and the second integrator's output at the end of every
phase 1 moved by at most 0.14 mV. Every top-level deck now gives 100 ns, which
lies well above the circuit's own steps.
