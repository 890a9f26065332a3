# ==============================================================================
# datasheet.mk   Datasheet runs, plots and check
# ==============================================================================

DATASHEET_DIR     := build/datasheet
DUTY_CYCLES       := 0.4 0.6
DUTY_INPUTS       := -0.5,0,0.5
DUTY_CLKGEN       := 0.45,0.47,0.48,0.515,0.53,0.55,0.6
DUTY_NEAR_40      := 0.399,0.401
RESOLVE_CORNERS   := tt,ss_cold,ff_hot
RESOLVE_POSITIONS := 0,0.25,0.5,0.75,1

.PHONY: duty duty_clkgen resolve datasheet-plots datasheet-check

# ------------------------------------------------------------------------------
# CLK duty cycle
# ------------------------------------------------------------------------------

# One signoff sim per duty, each on one core, both at once. signoff gives no
# figure for a run that went on from a checkpoint, so every run's figures are
# read from its joined segments; a run that did not reach its end fails the
# target.
duty: layout
	@mkdir -p $(DATASHEET_DIR); for duty in $(DUTY_CYCLES); do \
	    $(SIGNOFF) sim $(CONFIG) duty --corner tt --at duty=$$duty --at fs=$(DUTY_INPUTS) -j 1 \
	        --out $(DATASHEET_DIR)/duty_tt_$$duty > $(DATASHEET_DIR)/duty_tt_$$duty.log 2>&1 & \
	done; wait; status=0; \
	for folder in $(DATASHEET_DIR)/duty_tt_*/spec/duty/tt_duty_*; do \
	    echo "$${folder##*/}:"; grep -h "^restarts = " $$folder/run.log || true; \
	    $(PYTHON) -m ampwell.post --folder $$folder --high 1.2 ones --full-scale $${folder##*_fs_} --power || status=1; \
	done; exit $$status

# The clock generator alone. No row reads this bench, so its figures are
# printed to be held to the clkgen rows by hand. At exactly 40% the bench
# stops at every corner (failure note on the clock generator bench stopping
# at 40% duty), so 39.9% and 40.1% stand in for it at tt.
duty_clkgen:
	$(SIGNOFF) sim $(CONFIG) duty_clkgen --corner tt,ss_cold,ff_hot --at duty=$(DUTY_CLKGEN) -j 2 \
	    --out $(DATASHEET_DIR)/duty_clkgen
	$(SIGNOFF) sim $(CONFIG) duty_clkgen --corner tt --at duty=$(DUTY_NEAR_40) -j 2 \
	    --out $(DATASHEET_DIR)/duty_clkgen_near40
	@status=0; for log in $(DATASHEET_DIR)/duty_clkgen*/spec/duty_clkgen/*/run.log; do \
	    echo "$$log:"; grep -E '^(gap|dfall|high|edge|dac_hold|test_errors|stale)[a-z_]* = ' $$log || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Resolve time over common mode, extracted quantiser
# ------------------------------------------------------------------------------

# The corners' own rows are not held here: --corner runs the ff_hot row on
# forward bias at every corner, where ss_cold misses it (see the pending list).
resolve: layout
	-$(SIGNOFF) sim $(CONFIG) quantiser --corner $(RESOLVE_CORNERS) --at cmpos=$(RESOLVE_POSITIONS) -j 2 \
	    --out $(DATASHEET_DIR)/quantiser
	$(PYTHON) doc/plots.py --values $(DATASHEET_DIR)/quantiser/spec/values.csv \
	    --run "signoff sim signoff/ampwell.toml quantiser --corner $(RESOLVE_CORNERS) --at cmpos=$(RESOLVE_POSITIONS)"

# ------------------------------------------------------------------------------
# Plots from the committed tables, and the document itself
# ------------------------------------------------------------------------------

datasheet-plots:
	$(PYTHON) doc/plots.py

datasheet-check:
	@mkdir -p $(DATASHEET_DIR)
	$(PYTHON) -m docutils --halt=warning doc/datasheet.rst $(DATASHEET_DIR)/datasheet.html
