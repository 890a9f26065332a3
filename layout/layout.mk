# ==============================================================================
# layout.mk   Quantiser layout and its picture
# ==============================================================================

PYTHON_EXE   ?= python3
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_GDS   := build/gds/quantiser.gds
LAYOUT_PNG   := doc/quantiser_layout.png

.PHONY: layout layout-png

# The script runs on every call, so a patched copy never keeps a stale GDS.
layout:
	mkdir -p $(dir $(LAYOUT_GDS))
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/quantiser.py $(LAYOUT_GDS)

layout-png: layout
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$(LAYOUT_GDS) \
	    -rd lyp=$(KLAYOUT_PATH)/tech/sg13g2.lyp -rd png=$(LAYOUT_PNG)
