KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_BUILD := $(BUILD)/layout

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/itaro_ring_core.gds

$(LAYOUT_BUILD)/itaro_ring_core.gds $(LAYOUT_BUILD)/itaro_ring_plain.gds &: layout/ring_core.py ip/itaro_ring_core.spice ip/itaro_ring_plain.spice
	$(PYTHON) layout/ring_core.py --out $(LAYOUT_BUILD)

# the committed picture is remade by hand after a layout change
layout-png: layout
	$(KLAYOUT_PYTHON) layout/ring_core_png.py $(LAYOUT_BUILD)/itaro_ring_core.gds doc/ring_core_layout.png
