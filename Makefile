BUILD ?= build
PYTHON ?= python3
NGSPICE ?= ngspice
export TMPDIR := /tmp

.PHONY: all test clean

all:

-include mk/*.mk

clean:
	rm -rf $(BUILD)
