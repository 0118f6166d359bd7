SHELL := /bin/bash
PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PYTEST_VERSION := 9.0.2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl main test pytest logic signoff sweep-tight timing crossings clean

all: rtl

setup: $(VENV)/.done

$(VENV)/.done:
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir pytest==$(PYTEST_VERSION)
	touch $@

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# frame and sweep at the typical corner
main: rtl
	signoff sim signoff/buntia.toml frame --corner tt --samples 0
	signoff sim signoff/buntia.toml sweep --corner tt --samples 0

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

logic: build/rtl/sequencer_directed.vvp
	vvp -n $<

build/rtl/sequencer_directed.vvp: rtl/sequencer.sv tests/sequencer_directed.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

signoff: rtl
	set -e; for config in $(CONFIGS); do signoff run $$config; done

test: rtl pytest logic signoff

# the typical sweep again at ten times tighter tolerances, after make main
sweep-tight:
	python3 tb/tight_sweep.py

# wall time of one typical sweep
timing: rtl
	time -p signoff sim signoff/buntia.toml sweep --corner tt --samples 0

clean:
	rm -rf build
