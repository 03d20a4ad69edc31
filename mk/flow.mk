FLOW_HOME ?= /opt/orfs/flow
FLOW_BUILD := $(BUILD)/flow
export FLOW_HOME

.PHONY: flow

all: flow

# the flow and power-down benches read the routed result
signoff: flow

flow: $(FLOW_BUILD)/itaro_test_routed.spice

$(FLOW_BUILD)/itaro_test_routed.spice: rtl/itaro_test.sv $(wildcard logic/flow/*) logic/cells_to_spice.py
	logic/flow/run.sh $(FLOW_BUILD)
