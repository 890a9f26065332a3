* ==============================================================================
* bias.spice   Reference mirror and VCMI level
* ==============================================================================

.subckt bias ibias ota1 ota2 quant vcmi vdd vss

* ------------------------------------------------------------------------------
* Input diode and VCMI
* ------------------------------------------------------------------------------

* The input current returns through XR0, so its source is VCMI = 10 uA x
* 10 kohm and no extra current is spent on the level. Every mirror output
* has a resistor scaled to drop the same 0.1 V, so the ratios hold.
XMN0    ibias ibias vcmi  vss   sg13_lv_nmos w=20u l=2u ng=10
XR0     vcmi  vss   vss   rppd w=1u l=38.8u b=0

* The gate capacitor holds the mirror gates while the phase-1 switches
* kick VCMI, so XMN0 absorbs the kick as a follower and the outputs stay put.
XCG     ibias vss   cap_cmim w=30u l=30u
XCV     vcmi  vss   cap_cmim w=40u l=40u

* ------------------------------------------------------------------------------
* Mirror outputs
* ------------------------------------------------------------------------------

* OTA 1, 5 uA
XMN1    ota1  ibias s1    vss   sg13_lv_nmos w=10u l=2u ng=5
XR1     s1    vss   vss   rppd w=1u l=77.9u b=0

* OTA 2, 3 uA
XMN2    ota2  ibias s2    vss   sg13_lv_nmos w=6u  l=2u ng=3
XR2     s2    vss   vss   rppd w=1u l=129.9u b=0

* quantiser, 2 uA
XMN3    quant ibias s3    vss   sg13_lv_nmos w=4u  l=2u ng=2
XR3     s3    vss   vss   rppd w=1u l=196.5u b=0

.ends bias
