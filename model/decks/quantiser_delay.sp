Quantiser decision delay for the model
* ==============================================================================
* quantiser_delay.sp   Decision delay against overdrive, cut-short decisions
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/model/decks/quantiser_loads.spice

* reset and inputs, one slot a decision
vrst    rsts  0     pwl(@RESET@)
vip     ips   0     pwl(@POSITIVE@)
vin     ins   0     pwl(@NEGATIVE@)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rst) v(outp) v(outn) v(d) v(db)
tran 0.2n @STOP@
rusage traniter
wrdata quantiser_delay.txt v(rst) v(outp) v(outn) v(d) v(db)
.endc

.end
