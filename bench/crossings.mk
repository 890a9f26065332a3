# ==============================================================================
# crossings.mk   Block benches at the crossings of the ranges
# ==============================================================================

SIGNOFF ?= signoff

CROSSINGS_DIR  := build/crossings
CROSSINGS_RUNS := ss_cold_vddd_1v32 ff_hot_vdd_0v85 ff_hot_vdd_0v85_vddd_1v08 \
                  ff_hot_vdd_0v85_vddd_1v32 ff_hot_rc_wcs ss_cold_rc_bcs

# ------------------------------------------------------------------------------
# Configuration, benches and settings of each run
# ------------------------------------------------------------------------------

# signoff refuses to set vddd for a deck that never reads it, so the VDDD
# crossings run only clkgen and lshift. The quantiser, ota_loop and switches
# benches see just VDD, so ff_hot_vdd_0v85 serves both low-supply crossings,
# and at ss_cold with VDDD at 1.32 V they are the ss_cold corner itself.
crossing.ss_cold_vddd_1v32.config           := signoff/ampwell.toml
crossing.ss_cold_vddd_1v32.benches          := clkgen lshift
crossing.ss_cold_vddd_1v32.settings         := --corner ss_cold --at vddd=1.32

crossing.ff_hot_vdd_0v85.config             := signoff/ampwell.toml
crossing.ff_hot_vdd_0v85.benches            := quantiser ota_loop switches
crossing.ff_hot_vdd_0v85.settings           := --corner ff_hot --at vdd=0.85

crossing.ff_hot_vdd_0v85_vddd_1v08.config   := signoff/ampwell.toml
crossing.ff_hot_vdd_0v85_vddd_1v08.benches  := clkgen lshift
crossing.ff_hot_vdd_0v85_vddd_1v08.settings := --corner ff_hot --at vdd=0.85 --at vddd=1.08

crossing.ff_hot_vdd_0v85_vddd_1v32.config   := signoff/ampwell.toml
crossing.ff_hot_vdd_0v85_vddd_1v32.benches  := clkgen lshift
crossing.ff_hot_vdd_0v85_vddd_1v32.settings := --corner ff_hot --at vdd=0.85 --at vddd=1.32

crossing.ff_hot_rc_wcs.config               := bench/crossings.toml
crossing.ff_hot_rc_wcs.benches              := quantiser ota_loop clkgen switches lshift
crossing.ff_hot_rc_wcs.settings             := --corner ff_hot_rc_wcs

crossing.ss_cold_rc_bcs.config              := bench/crossings.toml
crossing.ss_cold_rc_bcs.benches             := quantiser ota_loop clkgen switches lshift
crossing.ss_cold_rc_bcs.settings            := --corner ss_cold_rc_bcs

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Every run goes on after a missed row or a failed run, and the target fails
# at the end if any did. A log without figures counts as a failed run.
.PHONY: crossings

crossings:
	@status=0; \
	$(foreach run,$(CROSSINGS_RUNS), \
	    echo "== $(run)"; \
	    $(SIGNOFF) sim $(crossing.$(run).config) $(crossing.$(run).benches) \
	        $(crossing.$(run).settings) --schematic -j 2 \
	        --out $(CROSSINGS_DIR)/$(run) || status=1; \
	    for log in $(CROSSINGS_DIR)/$(run)/spec/*/*/run.log; do \
	        echo "$$log:"; \
	        grep -E '^[a-z][a-z0-9_]* = [-+.0-9eE]+$$' $$log || status=1; \
	    done;) \
	exit $$status
