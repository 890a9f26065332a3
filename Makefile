# ==============================================================================
# Makefile   Ampwell build, benches and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt
CONFIG  := signoff/ampwell.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

TOP_BENCHES   := dc_neg dc_zero dc_pos testmode startup
BLOCK_BENCHES := quantiser ota_loop clkgen switches lshift
SAMPLED       := qoffset ota_offset

# each corner's VDDD, as signoff/ampwell.limits.toml sets it, for the
# figures that make reads outside signoff; VDDD_OF prints that of $corner
CORNER_VDDD := tt:1.2 ss_cold:1.08 ff_hot:1.32
VDDD_OF     := echo $(CORNER_VDDD) | tr ' ' '\n' | sed -n "s/^$$corner://p"

SWEEP   := -0.9,-0.643,-0.386,-0.129,0.129,0.386,0.643,0.9
SPEED   := speed_analog speed speed_rtl

.PHONY: all rtl demo test pytest signoff topcheck speed sweep long dout testmode-full testcount pending clean \
        $(TOP_BENCHES) $(BLOCK_BENCHES) $(SAMPLED)

all: rtl layout

include layout/layout.mk
include bench/crossings.mk
include model/model.mk
include rtl/logic.mk
include flow/flow.mk
include doc/datasheet.mk

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

SEGMENT_SOURCES := bench/testctl_segment.v rtl/testctl.sv bench/testctl_segment.cpp
SEGMENT_OBJECTS := verilator_shim.o verilated.o verilated_threads.o testctl_segment.o Vlng__ALL.a

rtl: build/rtl/testctl.vvp build/rtl/testctl_segment.so

build/rtl/testctl.vvp: rtl/testctl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# testctl in its segment wrapper, through Verilator for d_cosim. vlnggen
# links only its own objects, so the library is linked again with the
# wrapper's register file.
build/rtl/testctl_segment.so: $(SEGMENT_SOURCES)
	rm -rf $(@D)/testctl_segment_obj_dir $@
	mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- -Wall -j 2 --top-module testctl_segment $(addprefix $(CURDIR)/,$(SEGMENT_SOURCES))
	cd $(@D)/testctl_segment_obj_dir && g++ --shared $(SEGMENT_OBJECTS) -pthread -o ../testctl_segment.so

# ------------------------------------------------------------------------------
# Benches, one corner at a time (make dc_zero CORNER=ss_cold)
# ------------------------------------------------------------------------------

$(TOP_BENCHES): rtl layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

$(BLOCK_BENCHES): layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

$(SAMPLED): layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 30

# signoff gives no figures for a run that stopped and went on from a
# checkpoint, so its report goes to a log and the figures are read from the
# joined segments. The post command decides the outcome: it fails only when
# the run did not reach its end.
DEMO_RUN := build/signoff/ampwell.sim.dc_pos/spec/dc_pos/tt

demo: rtl layout
	@echo "Simulating the whole modulator at tt on +0.5 of full scale, 288 clocks (about 12 CPU-minutes)"
	@$(SIGNOFF) sim $(CONFIG) dc_pos --corner tt > build/demo.log 2>&1 || true
	@restarts=$$(sed -n 's/^restarts = //p' $(DEMO_RUN)/run.log); \
	echo "Segments of 4 us that stopped and ran again from their checkpoints: $${restarts:-none recorded}. The figures below come from the joined segments (signoff's report: build/demo.log)."
	@$(PYTHON) -m ampwell.post --folder $(DEMO_RUN) --high 1.2 ones --full-scale 0.5 --power

# Each speed deck is rerun alone by ampwell.speed, one at a time, so that its
# CPU time is not shared with another simulation. signoff writes the deck and
# voids a chain run that stopped and went on; ampwell.speed fails on a rerun
# that did not print its counts.
speed: rtl
	@for deck in $(SPEED); do \
	    $(SIGNOFF) sim $(CONFIG) $$deck --corner tt -j 1 > /dev/null || echo "$$deck: signoff voided its run (a segment stopped and ran again)"; \
	    echo "$$deck:"; \
	    $(PYTHON) -m ampwell.speed build/signoff/ampwell.sim.$$deck/spec/$$deck/tt --clocks 20 || exit 1; \
	done

# Each run's ones error is printed again from its joined segments (logic
# level of tt, 1.2 V), because signoff gives none for a run that continued
# from a checkpoint; a run that did not reach its end is listed, and fails
# the target.
sweep: rtl layout
	-$(SIGNOFF) sim $(CONFIG) sweep --corner tt --at fs=$(SWEEP)
	@status=0; for folder in build/signoff/ampwell.sim.sweep/spec/sweep/tt_fs_*; do \
	    fs=$${folder##*_fs_}; echo "fs = $$fs:"; \
	    $(PYTHON) -m ampwell.post --folder $$folder --high 1.2 ones --full-scale $$fs || status=1; \
	done; exit $$status

# 4096 clocks at zero input, one run folder per corner, all three at once.
# signoff voids a run that went on from a checkpoint, so the clocks reached
# and DOUT's ones density after the settling clocks are read from the joined
# segments, at each corner's VDDD (signoff/ampwell.limits.toml).
long: rtl layout
	@pids=""; for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim $(CONFIG) long --corner $$corner -j 1 --out build/long/$$corner & \
	    pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || true; done; \
	for corner in tt ss_cold ff_hot; do \
	    echo "$$corner:"; grep -h "^restarts = " build/long/$$corner/spec/long/$$corner/run.log || true; \
	    $(PYTHON) -m ampwell.post --folder build/long/$$corner/spec/long/$$corner --high $$($(VDDD_OF)) reach --end 1600e-6 || status=1; \
	done; exit $$status

# The test-mode deck that reaches TDONE, as a chain of segments with testctl
# through Verilator: about 60 CPU-minutes a corner on one core, so it runs
# here and not in CI, the corners at once. signoff voids a run that went on
# from a checkpoint, so the rows are held from the joined segments, with no
# listed miss. The rows are set at tt; at another corner the figures are
# printed at that corner's VDDD (signoff/ampwell.limits.toml), and a run that
# does not reach TDONE fails.
TESTMODE_CORNERS ?= tt

testmode-full: rtl layout
	@echo "Simulating the test mode, 1068 clocks, at $(TESTMODE_CORNERS) (about 60 CPU-minutes a corner)"
	@pids=""; for corner in $(TESTMODE_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) testmode --corner $$corner -j 1 -D testmode_deck=testmode --out build/testmode_full/$$corner > build/testmode_full-$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || true; done; status=0; \
	for corner in $(TESTMODE_CORNERS); do \
	    echo "$$corner:"; folder=build/testmode_full/$$corner; \
	    if [ $$corner = tt ]; then \
	        $(PYTHON) -m ampwell.topcheck --config $(CONFIG) --runs $$folder --bench testmode --pending /dev/null || status=1; \
	    else \
	        $(PYTHON) -m ampwell.post --folder $$folder/spec/testmode/$$corner --high $$($(VDDD_OF)) testmode || status=1; \
	    fi; \
	done; exit $$status

# The spread of the test-mode code about 1024 times the offset, over 4000
# trials of the ideal loop with random offsets and starting states, for the
# datasheet's count uncertainty.
testcount:
	$(PYTHON) -m ampwell.testcode 4000

# DOUT, the bit and the set-reset latch held to the quantiser's decision, at
# the charge tolerance of bench/dout.sp: one run per corner, all three at
# once, each at the input of one DC bench. signoff voids a run that went on
# from a checkpoint, so the counts are read from the joined segments.
DOUT_RUNS := ss_cold:-0.5 tt:0 ff_hot:0.5

dout: rtl layout
	@pids=""; for run in $(DOUT_RUNS); do \
	    corner=$${run%%:*}; fs=$${run#*:}; \
	    $(SIGNOFF) sim $(CONFIG) dout --corner $$corner --at fs=$$fs -j 1 --out build/dout/$$corner > build/dout-$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || true; done; status=0; \
	for run in $(DOUT_RUNS); do \
	    corner=$${run%%:*}; fs=$${run#*:}; folder=$$(echo build/dout/$$corner/spec/dout/$${corner}_fs_*); \
	    echo "$$corner, fs = $$fs:"; grep -h "^restarts = " $$folder/run.log || true; \
	    $(PYTHON) -m ampwell.post --folder $$folder --high $$($(VDDD_OF)) held --full-scale $$fs || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: rtl layout pytest signoff topcheck

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run at once and each log is printed when its run has
# ended: the quantiser's (DRC, LVS, extraction and a few short runs) on one
# core, the modulator's on at most three, one run per core, each deck on one
# ngspice thread (failure note on CI time). With eight runs at once on this
# machine's eight cores CI took 240 CPU-minutes, with four at once 194, so
# more runs at once cost CPU time that a two-core machine does not have; the
# machine's own speed also varied within each run. On two cores the
# modulator's takes both, beside the quantiser's for its first quarter of an
# hour, since it alone would not end within CI's two hours on one.
signoff: rtl layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	    case $$config in *quantiser*) cores=1;; *) cores=$$(( $$(nproc) > 4 ? 3 : $$(nproc) > 2 ? $$(nproc) - 1 : $$(nproc) ));; esac; \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config -j $$cores > build/logs/signoff-$$name.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "=== signoff run $$config"; cat build/logs/signoff-$$name.log; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# The own check that stands in where signoff voids a top-level run that
# continued from a checkpoint (the "tool:" rows of signoff/pending). It reads
# the run folders of the last signoff run and simulates nothing.
topcheck:
	$(PYTHON) -m ampwell.topcheck --config $(CONFIG) --runs build/signoff/ampwell

pending:
	@cat signoff/pending

clean:
	rm -rf build
