# ==============================================================================
# logic.mk     testctl benches, reset test and lint
# ==============================================================================

LOGIC_DIR     := build/logic
LOGIC_RTL     := rtl/testctl.sv
LOGIC_OFFSETS := -0.3 -0.0049 0 0.0029 0.7

.PHONY: logic

# ------------------------------------------------------------------------------
# Self-checking bench, reset test, Verilator lint and build
# ------------------------------------------------------------------------------

# The benches' figures decide their rows, so failures found by a bench leave
# the target passing. It fails where a tool did not run, where a bench printed
# no figure, and on any Verilator warning.
logic:
	@rm -rf $(LOGIC_DIR); mkdir -p $(LOGIC_DIR); status=0; \
	$(PYTHON) -m model.vectors --out $(LOGIC_DIR) $(LOGIC_OFFSETS) || exit 1; \
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/bench.vvp bench/logic/testctl_tb.sv $(LOGIC_RTL) || exit 1; \
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/reset.vvp bench/logic/testctl_reset.sv $(LOGIC_RTL) || exit 1; \
	\
	vvp -n $(LOGIC_DIR)/bench.vvp +vectors=$(LOGIC_DIR)/vectors.txt > $(LOGIC_DIR)/bench.log 2>&1 || status=1; \
	vvp -n $(LOGIC_DIR)/reset.vvp > $(LOGIC_DIR)/reset.log 2>&1 || status=1; \
	for log in bench reset; do \
	    grep -v -E '^[a-z_]+ = [0-9]+$$' $(LOGIC_DIR)/$$log.log; \
	done; \
	grep -E '^failures = [0-9]+$$' $(LOGIC_DIR)/bench.log || { echo "testctl_tb printed no failures figure"; status=1; }; \
	grep -E '^reset_unknown = [0-9]+$$' $(LOGIC_DIR)/reset.log || { echo "testctl_reset printed no reset_unknown figure"; status=1; }; \
	\
	verilator --lint-only -Wall $(LOGIC_RTL) > $(LOGIC_DIR)/lint.log 2>&1 || status=1; \
	verilator --cc --build -j 2 -Wall --Mdir $(LOGIC_DIR)/verilator $(LOGIC_RTL) > $(LOGIC_DIR)/verilator.log 2>&1 || status=1; \
	if [ $$status -ne 0 ] || grep -q -E '%Warning|%Error|warning:|error:' $(LOGIC_DIR)/lint.log $(LOGIC_DIR)/verilator.log; then \
	    grep -h -E '%Warning|%Error|warning:|error:' $(LOGIC_DIR)/lint.log $(LOGIC_DIR)/verilator.log; \
	    echo "logic: a tool failed or warned (logs in $(LOGIC_DIR))"; \
	    exit 1; \
	fi
