# Clock Generator Delay Spread over Corners

The first clock generator had one RC delay in each phase, driven rail to rail by the request NOR and read by an inverter. The same RC set the delayed fall (on its falling edge) and the gap before the other phase (on its rising edge). In the clkgen bench the delayed fall was 6.1 ns to 6.8 ns at tt, and a shorter RC gave 3.8 ns to 4.6 ns at tt, 2.5 ns at ff_hot and 7.4 ns at ss_cold, against 1.5 ns to 6 ns. These runs were plain ngspice runs of the bench with the corner models.

The waveforms showed the cause. At ss_cold the inverter after the RC switched only when its input was 3 ns past the midpoint, because the NMOS and PMOS thresholds add up to more than the 0.85 V supply and leave a dead band on the slow exponential tail. At ff_hot the same inverter switched within 0.5 ns of the midpoint. Sizing the inverter toward a high threshold moved the gap and the delayed fall apart by only 15% to 30%, which left no margin on the gap at ff_hot and the delayed fall at ss_cold together.

The request NOR now charges its capacitor through the resistor and empties it directly through a long NMOS. The rising edge keeps the RC and sets the gap (3.6 ns to 8.7 ns), while the falling edge is a near-linear discharge and sets the delayed fall (2.0 ns to 5.3 ns).

The same runs showed rising edges of 1.1 ns to 1.4 ns at ss_cold on p1, p1d and p1di. The inverter after the RC was a weak 0.3 um / 0.26 um NMOS loading 32 um of gates, and each ck driver also sinks the gate charge of two bootstrapped switches. A 3 um NMOS in that inverter and wider output stages brought the worst edge to 0.90 ns at ss_cold.
