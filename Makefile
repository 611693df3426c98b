# rajamp

SHELL := /bin/bash
ROOT := $(CURDIR)
CONFIG := signoff/rajamp.toml
VENV := $(ROOT)/.venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
SEEDS ?= 20
CORNER ?= tt
VDD ?=
TEMP ?=

# Make exports command-line variables to every recipe, and iverilog takes TEMP
# as its temporary folder, so the run conditions are kept from the tools and
# from the makes that they start.
unexport CORNER VDD TEMP SEEDS JOBS
MAKEOVERRIDES := $(filter-out CORNER=% VDD=% TEMP=% SEEDS=% JOBS=%,$(MAKEOVERRIDES))

# Post scripts of the benches run python3 from PATH
export PATH := $(VENV)/bin:$(PATH)
export PYTHONPATH := $(ROOT)

include mk/logic.mk
include mk/layout.mk
include mk/sweeps.mk
include mk/settling.mk
include mk/datasheet.mk
include mk/model.mk

.PHONY: all setup build netlists test pytest signoff typ corners mc check-seeds check-conditions wake calsweep crossings settling layout model datasheet clean tools

all: build

# Python environment
setup: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Check the tools
tools:
	@for tool in ngspice iverilog vvp yosys openroad $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "make: $$tool not found on PATH" >&2; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "make: PDK_ROOT does not hold sky130A" >&2; exit 1; }
	@test -n "$$FLOW_HOME" && test -f "$$FLOW_HOME/Makefile" || { echo "make: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }

# Generated netlists must match their generators
netlists: | setup
	@echo "netlists: regenerating the trim DAC"
	@$(PYTHON) analog/gen_trimdac.py >/dev/null
	@git diff --quiet -- analog/rajamp_trimdac.spice || { echo "netlists: analog/rajamp_trimdac.spice differs from its generator" >&2; exit 1; }

build: tools setup netlists cosim layout-draw

# Tests
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: build
	@mkdir -p build
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "signoff: $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  status=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "signoff: $$config ended with '$$last' (exit $$status)" >&2; exit 1 ;; \
	  esac; \
	  [ $$status -eq 0 ] || { echo "signoff: $$config exited with $$status" >&2; exit 1; }; \
	done
	@echo "signoff: open items"; cat signoff/pending

test: build pytest logic-test signoff

# Benches while designing

typ: build
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --out build/typ
	$(PYTHON) scripts/plot_macro.py build/typ/spec/macro/tt build/typ/macro_tt.png

# Every bench at every corner, without mismatch. Rows are judged at their own
# corners only, because signoff sim --corner judges every row at the corners
# that it is given. The runs that no row asks for use a copy of the
# configuration without rows, so nothing is judged there. The logic bench
# runs the compiled testbench and does not build it, so it is built here.
corners: build $(LOGIC_SIM)
	@rm -rf build/corners && mkdir -p build/corners
	@benches=$$($(PYTHON) scripts/corners.py benches $(CONFIG)) || exit 1; \
	echo "corners: every row at its own corners: $$benches"; \
	$(SIGNOFF) sim $(CONFIG) $$benches --samples 0 -j $(JOBS) --out build/corners/rows 2>&1 | tee build/corners/rows.log; \
	status=$${PIPESTATUS[0]}; \
	[ $$status -eq 0 ] || { echo "corners: signoff sim exited with $$status" >&2; exit 1; }
	@$(PYTHON) scripts/corners.py plain $(CONFIG) build/corners/plain.toml
	@$(PYTHON) scripts/corners.py missing $(CONFIG) > build/corners/missing.txt
	@number=0; while read -r corners benches; do \
	  number=$$((number + 1)); \
	  echo "corners: $$benches at $$corners, no row judged"; \
	  $(SIGNOFF) sim build/corners/plain.toml $$benches --corner $$corners --samples 0 -j $(JOBS) \
	    --out build/corners/extra$$number < /dev/null 2>&1 | tee build/corners/extra$$number.log; \
	  status=$${PIPESTATUS[0]}; \
	  [ $$status -eq 0 ] || { echo "corners: signoff sim exited with $$status" >&2; exit 1; }; \
	done < build/corners/missing.txt
	@$(PYTHON) scripts/corners.py figures $(CONFIG) build/corners/values.csv build/corners/*.log

# Refuse a mismatch run of fewer than two samples before anything is built
check-seeds: export SEEDS := $(SEEDS)
check-seeds:
	@case "$$SEEDS" in ''|*[!0-9]*) ok=no ;; *) [ "$$SEEDS" -ge 2 ] && ok=yes || ok=no ;; esac; \
	[ $$ok = yes ] || { echo "make mc: SEEDS must be a whole number, 2 or more (got '$$SEEDS')" >&2; exit 1; }

mc: check-seeds .WAIT build
	$(SIGNOFF) sim $(CONFIG) offset --corner tt,slow_cold,fast_hot --samples $(SEEDS) -j $(JOBS) --out build/mc

# Refuse a bad corner, supply or temperature before anything is built
# A supply or temperature outside the specification still runs, with a note.
check-conditions: export CORNER := $(CORNER)
check-conditions: export VDD := $(VDD)
check-conditions: export TEMP := $(TEMP)
check-conditions:
	@case "$$CORNER" in tt|ss|ff) ;; \
	  *) echo "make wake: CORNER must be tt, ss or ff (got '$$CORNER')" >&2; exit 1 ;; esac
	@number='^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$$'; \
	[[ -z $$VDD || $$VDD =~ $$number ]] || \
	  { echo "make wake: VDD must be a number in volts, such as 1.62, or empty for the corner's own (got '$$VDD')" >&2; exit 1; }; \
	[[ -z $$TEMP || $$TEMP =~ $$number ]] || \
	  { echo "make wake: TEMP must be a number in degrees C, such as 27, or empty for the corner's own (got '$$TEMP')" >&2; exit 1; }
	@outside() { awk -v value="$$1" -v low="$$2" -v high="$$3" 'BEGIN { exit !(value + 0 < low + 0 || value + 0 > high + 0) }'; }; \
	if [ -n "$$VDD" ] && outside "$$VDD" 1.62 1.98; then \
	  echo "make wake: note that VDD=$$VDD V is outside the specified supply range of 1.62 to 1.98 V" >&2; fi; \
	if [ -n "$$TEMP" ] && outside "$$TEMP" 0 70; then \
	  echo "make wake: note that TEMP=$$TEMP C is outside the specified temperature range of 0 to 70 C" >&2; fi

wake: check-conditions .WAIT build
	@case "$(CORNER)" in tt) name=tt ;; ss) name=slow_cold ;; ff) name=fast_hot ;; esac; \
	at=""; [ -n "$(VDD)" ] && at="--at vdd=$(VDD) --at vccd=$(VDD)"; \
	[ -n "$(TEMP)" ] && at="$$at --at temp=$(TEMP)"; \
	$(SIGNOFF) sim $(CONFIG) wake --corner $$name $$at --out build/wake

clean:
	rm -rf build
