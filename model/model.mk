# ==============================================================================
# model.mk     Model runs, plots and agreement
# ==============================================================================

.PHONY: model agreement

# One corner into its own run folder, then the plots from every corner's run
# that exists (make model CORNER=ss_cold adds that corner to the corner plot).
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER) -j 1
	$(PYTHON) -m model.plots --runs build/model --corner $(CORNER) --out doc

agreement: layout
	$(SIGNOFF) sim $(CONFIG) agreement --corner $(CORNER) --out build/agreement/$(CORNER) -j 1
