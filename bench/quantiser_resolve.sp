Ampwell quantiser resolve bench
* ==============================================================================
* quantiser_resolve.sp   trip points and 1 mV resolve time alone
* ==============================================================================

.include ../ip/quantiser.spice
.include ../ip/qlatch.spice

.include quantiser_fixture.spice
.include quantiser_resolve.spice

.end
