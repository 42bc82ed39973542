# ferrule: build, benches and sign-off

BUILD ?= build
VENV ?= $(BUILD)/venv
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the measurement scripts run as plain python3, from the project's environment
export PATH := $(abspath $(VENV))/bin:$(PATH)

CORNER ?= tt
CORNER_NAME = $(or $(filter tt,$(CORNER)),$(if $(filter ss,$(CORNER)),ss_cold),$(if $(filter ff,$(CORNER)),ff_hot),$(CORNER))
AT = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VIN),--at vdd=$(VIN))

.PHONY: all netlists venv test psr corners testmode crossings model plots gds macro extract layout clean

all: netlists testmode-cosim venv extract
	$(SIGNOFF) sim signoff/ferrule.toml system --corner tt

include rtl/testmode.mk

# decoder hardened with OpenROAD-flow-scripts: make flow
include flow/flow.mk

# generated netlists and stimuli, committed with their generators
netlists: venv
	python3 cells/gen_arrays.py
	python3 benches/gen_system.py

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	touch $@

test: netlists testmode-cosim venv extract
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

# make psr CORNER=ss TEMP=125 VIN=1.8
psr: netlists venv extract
	$(SIGNOFF) sim signoff/ferrule.toml psr --corner $(CORNER_NAME) $(AT)

corners: netlists testmode-cosim venv extract
	$(SIGNOFF) run signoff/ferrule.toml --only spec

testmode: testmode-cosim decoder-bench

# each block's shortest bench at the crossings of the ranges, recorded in doc/
# One ngspice thread a run, JOBS runs side by side. The sim exits non-zero on any
# missed row, so its verdict is kept in the log and the tables still get written.
JOBS ?= 8
CROSSINGS_OUT ?= $(BUILD)/signoff/crossings
CROSSING_BENCHES = psr pass bulk ea driver sink pgood noload short limit_loop startup brownout powerdown powercycle
CROSSINGS_TREE = commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- cells benches layout || echo ", with uncommitted changes to its cells, benches or layout")

crossings: netlists venv extract
	mkdir -p $(dir $(CROSSINGS_OUT))
	-$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) -j $(JOBS) --out $(CROSSINGS_OUT) > $(CROSSINGS_OUT).log 2>&1
	python3 doc/crossings.py $(CROSSINGS_OUT) "$(CROSSING_BENCHES)" doc/crossings.md "$(CROSSINGS_TREE)"
	tail -n 3 $(CROSSINGS_OUT).log

# behavioural model against the extracted transistors at one corner: make model CORNER=ff
# The run folder is named after the corner and the row's supply, hence the wildcard.
MODEL_OUT = $(BUILD)/model/$(CORNER_NAME)

model: netlists venv extract
	$(SIGNOFF) sim signoff/ferrule.toml model --corner $(CORNER_NAME) --out $(MODEL_OUT)
	python3 -m ferrule.model plot $(MODEL_OUT)/spec/model/$(CORNER_NAME)_* doc/model_$(CORNER_NAME)

# drawn blocks: GDS into build/layout, which every bench of the sign-off simulates
# extracted. KLayout runs the scripts, so the venv needs no klayout module.
gds:
	klayout -zz -r layout/blocks.py

# the hard macro from the drawn blocks, with its abstract (LEF)
macro:
	klayout -zz -r layout/ferrule.py

# Magic's extraction of each block and of the whole macro (capacitance only), parallel
# fingers merged into one instance each for the benches of every configuration
BLOCKS = ferrule_ea ferrule_driver ferrule_pass ferrule_bulk_amp ferrule_divider ferrule_sink ferrule_minload ferrule_limit ferrule_pgood ferrule_reverse

# The blocks are matched first, so a slip in one of them is refused there and not met
# again as a macro that cannot be wired.
extract: gds venv
	$(SIGNOFF) extract signoff/core.toml
	$(MAKE) -s macro
	$(SIGNOFF) extract signoff/macro.toml -D extracted=
	python3 -m ferrule.merge $(BUILD)/extracted $(BUILD)/merged $(BLOCKS) ferrule

# the blocks' and the macro's own sign-off, and pictures of them for the docs
layout: netlists venv
	klayout -zz -r layout/blocks.py -rd png=doc/blocks.png -rd macro_png=doc/macro.png
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/macro.toml

plots: venv
	python3 doc/plots.py

clean:
	rm -rf $(BUILD)
