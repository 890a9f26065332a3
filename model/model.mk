# ==============================================================================
# model.mk     Model runs, plots, agreement and its residual limit
# ==============================================================================

.PHONY: model agreement residual-limit fault-residual

# One corner into its own run folder, then the plots from every corner's run
# that exists (make model CORNER=ss_cold adds that corner to the corner plot).
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER) -j 1
	$(PYTHON) -m model.plots --runs build/model --corner $(CORNER) --out doc

agreement: layout
	$(SIGNOFF) sim $(CONFIG) agreement --corner $(CORNER) --out build/agreement/$(CORNER) -j 1

# ------------------------------------------------------------------------------
# Residual limit and the planted OTA fault, outside CI
# ------------------------------------------------------------------------------

# The model bench at one corner, then each OTA term of the model degraded
# until the peak SNDR falls by 1 dB: two model runs at once, about
# 20 CPU-minutes.
LIMIT_RUN := build/residual_limit/$(CORNER)

residual-limit: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out $(LIMIT_RUN) -j 1
	$(PYTHON) -m model.residual_limit $(LIMIT_RUN)/spec/model/$(CORNER)/model_parameters.txt --jobs 2

# The committed tree is copied into build/, the planted fault applied to the
# copy and its agreement bench run at tt, about 15 CPU-minutes. signoff sim
# exits non-zero on any failed row, so its own verdict lines on the residual
# rows decide the outcome: the target fails unless one of them is missed.
FAULT_PATCH := tests/faults/ota1_miller_length.patch
FAULT_DIR   := build/fault_residual

fault-residual:
	rm -rf $(FAULT_DIR)
	mkdir -p $(FAULT_DIR)/tree
	git archive HEAD | tar -x -C $(FAULT_DIR)/tree
	git rev-parse HEAD > $(FAULT_DIR)/commit
	patch -p1 -d $(FAULT_DIR)/tree < $(FAULT_PATCH)
	$(MAKE) -C $(FAULT_DIR)/tree --no-print-directory layout
	cd $(FAULT_DIR)/tree && $(SIGNOFF) sim $(CONFIG) agreement --corner tt --out $(CURDIR)/$(FAULT_DIR)/run -j 1 \
	    > $(CURDIR)/$(FAULT_DIR)/signoff.log 2>&1 || true
	@echo "commit $$(cat $(FAULT_DIR)/commit) with $(FAULT_PATCH), agreement at tt:"
	@grep -E '^row agreement_residual_x[12],' $(FAULT_DIR)/signoff.log \
	    || { echo "error: signoff printed no residual row" >&2; exit 1; }
	@grep -qE '^row agreement_residual_x[12], missed' $(FAULT_DIR)/signoff.log \
	    || { echo "error: no residual row failed under the fault" >&2; exit 1; }
