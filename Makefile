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

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff: logic
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

logic: logic-cells logic-cosim

clean:
	rm -rf $(BUILD)
