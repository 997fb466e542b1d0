# kabir-fold: build, run and test.
#   make mixer   set up, then run the whole mixer at typical (the main job)
#   make check   set up, then the tests: Python tests, build from source, signoff run
SHELL := /bin/bash
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp
CONFIG := signoff/kabir_fold.toml

.PHONY: all setup deps seq tables mixer test signoff check crosscheck clean
all: seq

# Python packages the project imports (pinned in requirements.txt).
deps: build/.deps
build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

# The sequencer: SystemVerilog -> kit standard cells (Yosys) -> transistor-level SPICE.
seq: build/seq/seq.spice
build/seq/seq.spice: rtl/seq.sv synth/seq.tcl tools/netlist_spice.py
	yosys -q -c synth/seq.tcl
	$(PYTHON) tools/netlist_spice.py build/seq/seq.json $@

setup: deps seq

# gm/ID, switch and delay tables from ngspice sweeps (docs/tables-*.md).
tables: deps
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/delays.py

# The main job: the whole mixer with its sequencer at typical.
mixer: setup
	signoff sim $(CONFIG) mixer --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

# The tests as CI runs them: Python tests, build from source, then signoff's verdict.
check: setup test signoff

# Closed form against a transistor transient of the mixer at typical (recorded run).
crosscheck: setup
	$(PYTHON) tools/crosscheck.py --record docs/runs/crosscheck.md

clean:
	rm -rf build
