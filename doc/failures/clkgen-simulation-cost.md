# Clock Generator Simulation Cost

## 1. What was seen

The speed bench (20 clocks of the whole modulator at tt) takes more than the 1.2 CPU-seconds per clock set in Ampwell Architecture, section 5 (Budgets), and the clock generator was expected to carry a large share of it. A cheaper clock generator with the same timing was looked for, and none was found that is clearly cheaper. The design is unchanged.

Every figure below is from the schematic. Iteration counts come from the speed deck that `signoff sim signoff/ampwell.toml speed --corner tt` writes, rerun in ngspice with `rusage all` and only the clock generator subcircuit swapped. Iteration counts are exact and repeat from run to run. The CPU time that `python3 -m ampwell.speed` prints is not exact on the shared machine. The unchanged deck measured 1.76 s to 2.25 s per clock over five runs, so a difference under about 20% cannot be seen in CPU time.

## 2. Cause

Nearly all of the time goes into loading the device models, so the cost is the number of Newton iterations of the whole modulator times its device count. The clock generator adds iterations because of how many of its stages switch one after another. Small decks on the same models and options show this:

| Deck, 20 clocks                          | Iterations | Rejected points |
|------------------------------------------|-----------:|----------------:|
| one inverter                             |       3042 |             137 |
| ten inverters in parallel                |       3042 |             137 |
| ten inverters in a chain                 |       8333 |             544 |
| two inverters, 0.2 ns input ramp         |       3598 |             158 |
| two inverters, 5 ns input ramp           |       5045 |             331 |

Each stage that switches after the one before it costs about 15 iterations per clock edge, while stages that switch together cost as much as one. A slow ramp into an inverter costs more than a sharp edge. One clock edge of the clock generator runs through about nine stages in sequence and two delay ramps. This depth is set by the function. Each delayed phase needs its own request gate and two stages of gain after its ramp, the plain phases and the test gating need clk or test as a direct gate input, and every complement is driven by its own phase.

With a pulse-source stand-in in the modulator deck, 28445 iterations (1533 rejected points) were counted, against 33355 (2577) with the clock generator. That saving depends on the breakpoints of the sources, which no transistor circuit has. The rppd resistors do not add cost. With ideal resistors in their place the count was 33335.

## 3. Candidates

Each candidate below was run in the clkgen bench at tt, ss_cold and ff_hot and in the modulator deck at tt. Every one keeps the two request gates and drops the resistors and capacitors. The delay comes from long, narrow devices in the request gate charging the gate of the next inverter.

| Candidate                                  | Devices | Iterations | Bench result                                      |
|--------------------------------------------|--------:|-----------:|---------------------------------------------------|
| present design                             |      50 |      33355 | all figures met                                   |
| long devices, first sizes                  |      46 |      31177 | gap 2.60 ns and delayed fall 1.57 ns at ff_hot    |
| test gating and p1 one stage later         |      46 |      34539 | p2d edge 1.04 ns at ss_cold                       |
| longer delays, wider drivers               |      46 |      33485 | p1 edge 1.09 ns at ss_cold                        |
| positive feedback onto the ramp            |      48 |      35475 | all figures met                                   |
| longer delays, wider p1 stack              |      46 |      32394 | all figures met, p1 edge 0.97 ns at ss_cold       |

The best candidate saves 2.9% of the iterations (1.9% with the input at 0.3 of full scale) and 4 of the 50 devices. Its margins are smaller than those of the present design. Its worst edge is 0.97 ns at ss_cold, against 0.90 ns, and its smallest gap is 3.34 ns at ff_hot, against 3.56 ns. Positive feedback made every edge sharp, but the loop gain made the Newton solution harder, and the count rose by 6%. Sizing changes of one device moved the count by about 2% in either direction, which is as large as the best saving.

## 4. Outcome

No transistor-level clock generator was found that removes a useful part of the top-level cost, so the present design is kept. The saving needed for the speed target must come from other blocks or from the way the top-level runs are set up.
