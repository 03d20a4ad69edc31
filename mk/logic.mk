PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
IVERILOG ?= iverilog

LOGIC_RTL := rtl/itaro_test.sv
LOGIC_BUILD := $(BUILD)/logic
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic-cells logic-cosim


logic-cells: $(LOGIC_BUILD)/itaro_test_cells.spice

logic-cosim: $(LOGIC_BUILD)/itaro_test.vvp $(LOGIC_BUILD)/itaro_test_cosim.spice

# kit cells
$(LOGIC_BUILD)/itaro_test.json: $(LOGIC_RTL) logic/synth.tcl
	@mkdir -p $(@D)
	LOGIC_LIBERTY=$(LOGIC_LIBERTY) LOGIC_RTL=$(LOGIC_RTL) LOGIC_OUT=$(LOGIC_BUILD)/itaro_test \
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -c logic/synth.tcl

$(LOGIC_BUILD)/itaro_test_cells.spice: $(LOGIC_BUILD)/itaro_test.json logic/cells_to_spice.py
	$(PYTHON) logic/cells_to_spice.py $< $(LOGIC_KIT_SPICE) $@

# d_cosim
$(LOGIC_BUILD)/itaro_test.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# the wrapper holds the absolute path of the vvp file, so it is written where the build runs
$(LOGIC_BUILD)/itaro_test_cosim.spice: $(LOGIC_BUILD)/itaro_test.vvp logic/cosim_wrapper.py
	$(PYTHON) logic/cosim_wrapper.py $< $@
