* ==============================================================================
* wires.spice   Estimated wire loads on block ports
* ==============================================================================

* These are estimates for a compact floorplan, entered as the kit's parasitic
* capacitance so that they follow its corners. A block that is drawn and
* extracted drops the load on its own ports.

* capacitor plates and virtual grounds
.subckt wire_plate node vss
XC node vss  cparasitic c=10f
.ends wire_plate

* OTA outputs into the next stage
.subckt wire_output node vss
XC node vss  cparasitic c=20f
.ends wire_output

* plain phases across both integrators
.subckt wire_clock node vss
XC node vss  cparasitic c=30f
.ends wire_clock

* delayed phases and the quantiser reset
.subckt wire_phase node vss
XC node vss  cparasitic c=20f
.ends wire_phase

* decision to both DAC blocks and the level shifter
.subckt wire_bit node vss
XC node vss  cparasitic c=20f
.ends wire_bit

* references, VCM and VCMI across the core
.subckt wire_reference node vss
XC node vss  cparasitic c=50f
.ends wire_reference
