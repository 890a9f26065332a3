# Reference Switch On-Resistance at ss_cold

With 4 um PMOS switches to VREFP and 2 um NMOS switches to VREFN, the switches bench gave a worst on-resistance of 3.14 kohm at ss_cold (1.65 kohm at tt), over the 3 kohm target. Both switch types were equally short, because VREFP = 0.675 V and VREFN = 0.175 V at VDD 0.85 V leave each device only 0.675 V of gate drive against thresholds raised by the cold slow corner.

Both switch widths were raised by half (6 um PMOS, 3 um NMOS), which gives 2.10 kohm at ss_cold.
