BUILD ?= build
PYTHON ?= python3
NGSPICE ?= ngspice
SIGNOFF ?= signoff
export TMPDIR := /tmp
export PYTHONPATH := $(CURDIR)
export NGSPICE

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sizing test run signoff logic clean

all: logic sizing layout

sizing: bias-sizing converter-sizing ring-sizing outbuf-sizing

-include mk/*.mk

# the whole VCO at typical: band search, f at mid control and the tuning curve
run: logic
	$(SIGNOFF) sim signoff/itaro.toml tuning --corner tt_027C_1v80 --samples 0
	@cat $(BUILD)/signoff/itaro.sim.tuning/spec/tuning/tt_027C_1v80/tuning.notes

# the flow, which needs only the RTL, runs beside the rest of the build
test:
	@mkdir -p $(BUILD)
	@$(MAKE) flow > $(BUILD)/flow.log 2>&1 & flow=$$!; \
	$(MAKE) logic sizing layout; built=$$?; \
	wait $$flow; routed=$$?; cat $(BUILD)/flow.log; \
	test $$built = 0 && test $$routed = 0
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# every configuration runs at once, each into its own folder under build/signoff, and their logs
# follow in turn
signoff: logic
	@mkdir -p $(BUILD)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > $(BUILD)/signoff-$$name.log 2>&1; echo $$? > $(BUILD)/signoff-$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat $(BUILD)/signoff-$$name.log; \
	  test "$$(cat $(BUILD)/signoff-$$name.status)" = 0 || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

logic: logic-cells logic-cosim

clean:
	rm -rf $(BUILD)
