SHELL := /bin/bash
PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PYTEST_VERSION := 9.0.2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl layout main test pytest logic flow signoff sweep-tight profile timing crossing-sweeps pedestal-curves model-sweep datasheet clean

all: rtl layout

# drawn blocks, one KLayout script each
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< -rd output=$@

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
main: rtl layout
	signoff sim signoff/buntia.toml frame --corner tt --samples 0
	signoff sim signoff/buntia.toml sweep --corner tt --samples 0

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

logic: build/rtl/sequencer_directed.vvp
	vvp -n $<
	python3 tb/logic.py

# the sequencer through the kit's OpenROAD flow, timed at the slow and fast corners
flow:
	python3 flow/run.py

build/rtl/sequencer_directed.vvp: rtl/sequencer.sv tests/sequencer_directed.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# With four cores or more the channel runs on most of them beside a second lane, which runs the
# crossings and then each block's configuration, so that the short runs of one fill the cores
# that the other's long sweeps leave idle. With fewer the configurations run one after another
# on every core. Either way the runs together never simulate more than the cores, and each log
# is printed once all have ended.
CORES ?= $(shell nproc)
SIDE_CORES := $(shell echo $$(( $(CORES) / 4 > 1 ? $(CORES) / 4 : 1 )))
MAIN_CORES := $(shell echo $$(( $(CORES) - $(SIDE_CORES) )))
SIDE_CONFIGS := signoff/crossings.toml $(filter-out signoff/buntia.toml signoff/crossings.toml,$(CONFIGS))

signoff: rtl layout
	mkdir -p build/signoff
	status=0; \
	if [ $(CORES) -ge 4 ]; then \
		signoff run signoff/buntia.toml -j $(MAIN_CORES) > build/signoff/buntia.log 2>&1 & main=$$!; \
		(lane=0; for config in $(SIDE_CONFIGS); do \
			signoff run $$config -j $(SIDE_CORES) > build/signoff/$$(basename $$config .toml).log 2>&1 || lane=1; \
		done; exit $$lane) & side=$$!; \
		wait $$main || status=1; wait $$side || status=1; \
	else \
		for config in signoff/buntia.toml $(SIDE_CONFIGS); do \
			signoff run $$config -j $(CORES) > build/signoff/$$(basename $$config .toml).log 2>&1 || status=1; \
		done; \
	fi; \
	for config in $(CONFIGS); do cat build/signoff/$$(basename $$config .toml).log; done; \
	exit $$status

test: rtl layout pytest logic signoff

# The sweep at tt and ff_hot, each rerun on its own exposures at the settings from before the
# benches were cut and at ten times tighter tolerances, with every bound of the comparison
TIGHT_CORNERS := tt ff_hot
sweep-tight: rtl layout
	mkdir -p build/signoff
	printf '%s\n' $(TIGHT_CORNERS) | xargs -P 2 -I{} sh -c \
		'signoff sim signoff/buntia.toml sweep --corner {} --samples 0 --out build/signoff/sweep-{} \
		> build/signoff/sweep-{}.log 2>&1'
	status=0; for corner in $(TIGHT_CORNERS); do \
		test -f build/signoff/sweep-$$corner/spec/sweep/$$corner/sweep.txt || status=1; done; \
	test $$status = 0 || { echo "a loose sweep failed, see build/signoff/sweep-*.log"; exit 1; }; \
	for corner in $(TIGHT_CORNERS); do for setting in reference tight; do echo $$corner $$setting; done; done | \
		xargs -P 4 -L 1 sh -c 'python3 tb/tight_sweep.py build/signoff/sweep-$$0/spec/sweep/$$0 $$1 \
		> build/signoff/sweep-$$0-$$1.log 2>&1'; \
	for corner in $(TIGHT_CORNERS); do for setting in reference tight; do \
		cat build/signoff/sweep-$$corner-$$setting.log; \
		grep -q '^  nonlinearity' build/signoff/sweep-$$corner-$$setting.log || status=1; \
		grep -q 'beyond the bound' build/signoff/sweep-$$corner-$$setting.log && status=1; \
	done; done; exit $$status

# ngspice's accounting and what limits each step, for the long benches: each deck as signoff
# writes it, rerun with its accounting and its time points
PROFILE_RUNS := buntia:frame:tt buntia:frame:ff_hot buntia:sweep:tt buntia:idle:tt buntia:hold:tt \
	buntia:settle:tt crossings:frame:ss_bcs_cold crossings:hold:ss_bcs_cold
PROFILE_MODEL_DECKS := transistor_sweep transistor_low ramp reset_gate
profile: rtl layout
	mkdir -p build/profile
	printf '%s\n' $(PROFILE_RUNS) buntia:model:tt | xargs -P 4 -I{} sh -c 'run={}; IFS=:; set -- $$run; \
		signoff sim signoff/$$1.toml $$2 --corner $$3 --samples 0 --out build/profile/$$1-$$2-$$3 \
		> build/profile/$$1-$$2-$$3.log 2>&1'
	entries=""; for run in $(PROFILE_RUNS); do IFS=: read config bench corner <<< "$$run"; \
		entries="$$entries $$config-$$bench-$$corner=build/profile/$$config-$$bench-$$corner/spec/$$bench/$$corner"; done; \
	for deck in $(PROFILE_MODEL_DECKS); do \
		entries="$$entries buntia-model-$$deck-tt=build/profile/buntia-model-tt/spec/model/tt:$$deck.sp"; done; \
	printf '%s\n' $$entries | xargs -P 4 -I{} sh -c 'python3 tb/profile.py {} > build/profile/$$(echo {} | cut -d= -f1).txt 2>&1'; \
	status=0; for entry in $$entries; do label=$${entry%%=*}; cat build/profile/$$label.txt; \
		grep -q 'accepted' build/profile/$$label.txt || status=1; done; exit $$status

# the typical sweep at five fixed seeds and the settle bench at ten, with each sample's figure
MISMATCH_CORES ?= 3
.PHONY: mismatch-records
mismatch-records: rtl layout
	status=0; signoff sim signoff/buntia.toml settle --corner tt --samples 10 -j $(MISMATCH_CORES) \
		--out build/signoff/mismatch-settle || status=$$?; \
	for run in $$(ls -d build/signoff/mismatch-settle/spec/settle/tt_sample_* | sort -V); do \
		echo "settle $$(basename $$run): $$(grep -h '^err_pct' $$run/post.log)"; done; \
	signoff sim signoff/buntia.toml sweep --corner tt --samples 5 -j $(MISMATCH_CORES) \
		--out build/signoff/mismatch-sweep || status=$$?; \
	for run in $$(ls -d build/signoff/mismatch-sweep/spec/sweep/tt_sample_* | sort -V); do \
		echo "sweep $$(basename $$run): $$(grep -h '^nl_pct' $$run/post.log)"; done; \
	exit $$status

# the sweep at the crossings that CI does not run, with each figure
CROSSING_CORES ?= 4
CROSSING_SWEEPS := ff_wcs_hot ss_hot ff_hot_low ss_cold_shifter
crossing-sweeps: rtl layout
	mkdir -p build/signoff
	printf '%s\n' $(CROSSING_SWEEPS) | xargs -P $(CROSSING_CORES) -I{} sh -c \
		'signoff sim signoff/crossings.toml sweep --corner {} --samples 0 --out build/signoff/crossing-sweep-{} \
		> build/signoff/crossing-sweep-{}.log 2>&1'; \
	status=0; for corner in $(CROSSING_SWEEPS); do \
		folder=build/signoff/crossing-sweep-$$corner/spec/sweep/$$corner; \
		echo "$$corner: $$(grep -h -E '^(nl_pct|vds_colsrc_min_mv)' $$folder/run.log $$folder/post.log | tr '\n' ' ')"; \
		grep -q '^nl_pct' $$folder/post.log || status=1; \
	done; exit $$status

# the signal sample's pedestal against the column level at the corners and the two crossings
pedestal-curves: rtl layout
	mkdir -p build/signoff
	printf '%s\n' buntia:tt buntia:ss_cold buntia:ff_hot crossings:ss_bcs_cold crossings:ff_wcs_hot | \
		xargs -P 5 -I{} sh -c 'config=$${0%%:*}; corner=$${0#*:}; \
		signoff sim signoff/$$config.toml pedestal --corner $$corner --out build/signoff/pedestal-$$corner \
		> build/signoff/pedestal-$$corner.log 2>&1' {}
	for corner in tt ss_cold ff_hot ss_bcs_cold ff_wcs_hot; do \
		echo "$$corner: $$(grep -h '^pedestal at' build/signoff/pedestal-$$corner/spec/pedestal/$$corner/run.log | \
			awk '{printf "%s %s, ", $$3, $$5}')"; done

# the model bench at the three corners, with the model's 4096 real-valued exposures
MODEL_CORNERS := tt ss_cold ff_hot
model-sweep: rtl layout
	mkdir -p build/signoff
	printf '%s\n' $(MODEL_CORNERS) | xargs -P 3 -I{} sh -c \
		'signoff sim signoff/buntia.toml model --corner {} --samples 0 --out build/signoff/model-{} \
		> build/signoff/model-{}.log 2>&1'; \
	status=0; for corner in $(MODEL_CORNERS); do \
		log=build/signoff/model-$$corner/spec/model/$$corner/command.log; \
		echo "$$corner: $$(grep -h -E '^(nl_4096_pct|cg_4096_uV_per_e|max_err_mV|max_err_low_mV|model exposures took)' $$log | tr '\n' ' ')"; \
		grep -q '^nl_4096_pct' $$log || status=1; \
	done; exit $$status

# datasheet table and curves from the last signoff run, after make signoff
PLOT_VENV := build/plot-venv
MATPLOTLIB_VERSION := 3.10.8
RUN ?= A
datasheet: $(PLOT_VENV)/.done
	$(PLOT_VENV)/bin/python doc/datasheet.py $(RUN)

$(PLOT_VENV)/.done:
	$(PYTHON_BASE) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet --no-cache-dir matplotlib==$(MATPLOTLIB_VERSION)
	touch $@

# wall time of one typical sweep
timing: rtl layout
	time -p signoff sim signoff/buntia.toml sweep --corner tt --samples 0

clean:
	rm -rf build
