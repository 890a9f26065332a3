# ==============================================================================
# flow.mk      testctl through the OpenROAD flow
# ==============================================================================

FLOW_DIR     := build/flow
FLOW_RESULTS := $(FLOW_DIR)/results/ihp-sg13g2/testctl/base

.PHONY: flow

# ------------------------------------------------------------------------------
# Verilog to routed GDS, then violations and slack
# ------------------------------------------------------------------------------

# The stock flow runs with the make flags cleared, so that a variable given
# on this command line (CORNER, for one) never reaches it. Each report runs
# in an openroad session of its own and must print its figures.
flow:
	@test -n "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set"; exit 1; }; \
	rm -rf $(FLOW_DIR); mkdir -p $(FLOW_DIR); \
	MAKEFLAGS= make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	    WORK_HOME=$(CURDIR)/$(FLOW_DIR) > $(FLOW_DIR)/orfs.log 2>&1 \
	    || { tail -30 $(FLOW_DIR)/orfs.log; echo "flow: the OpenROAD flow failed (log in $(FLOW_DIR)/orfs.log)"; exit 1; }; \
	test -s $(FLOW_RESULTS)/6_final.gds || { echo "flow: no routed GDS"; exit 1; }; \
	for report in drc slow fast; do \
	    case $$report in drc) lines=1;; *) lines=2;; esac; \
	    FLOW_RESULTS=$(FLOW_RESULTS) FLOW_REPORT=$$report PLATFORM_DIR=$(FLOW_HOME)/platforms/ihp-sg13g2 \
	        openroad -no_init -no_splash -exit flow/report.tcl > $(FLOW_DIR)/report_$$report.log 2>&1 \
	        || { tail -20 $(FLOW_DIR)/report_$$report.log; echo "flow: the $$report report failed"; exit 1; }; \
	    found=$$(grep -c -E '^[a-z_]+ = -?[0-9.]+$$' $(FLOW_DIR)/report_$$report.log); \
	    [ "$$found" -eq $$lines ] || { echo "flow: the $$report report printed $$found figures, not $$lines"; exit 1; }; \
	    grep -E '^[a-z_]+ = -?[0-9.]+$$' $(FLOW_DIR)/report_$$report.log; \
	done
