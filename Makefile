# kabir-fold: build, run and test.
#   make mixer   set up, then run the whole mixer at typical (the main job)
#   make check   set up, then the tests: Python tests, build from source, signoff run
SHELL := /bin/bash
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp
# One thread a process: signoff runs eight benches at once on the eight cores, and the
# closed form's numpy would otherwise start a BLAS thread per core in each of them.
export OMP_NUM_THREADS ?= 1
export OPENBLAS_NUM_THREADS ?= 1
CONFIG := signoff/kabir_fold.toml

.PHONY: all setup deps seq layout tables mixer test signoff check crosscheck perturb blocks-corners mismatch-tran clean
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

# The drawn core: layout/npath_core.py writes the GDS from the kit's PCells; signoff
# extracts it (Magic, capacitance only; extracted="" gives Magic's own netlist) and
# tools/merge_fingers.py merges each device's fingers into the netlist signoff simulates.
layout: deps build/extracted/npath_core_merged.spice
build/layout/npath_core.gds: layout/npath_core.py
	$(PYTHON) layout/npath_core.py
build/extracted/npath_core_merged.spice: build/layout/npath_core.gds cells/npath_core.spice tools/merge_fingers.py
	signoff extract signoff/npath_core.toml npath_core -D extracted=
	$(PYTHON) tools/merge_fingers.py build/extracted/npath_core.spice $@

setup: deps seq layout

# gm/ID, switch and delay tables from ngspice sweeps (docs/tables-*.md).
tables: deps
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/delays.py

# The main job: the whole mixer with its sequencer at typical.
mixer: setup
	signoff sim $(CONFIG) mixer --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/: the drawn core alone (DRC, LVS, extraction, its row),
# then the whole IP.
signoff: setup
	signoff run signoff/npath_core.toml
	signoff run $(CONFIG)

# The tests as CI runs them: Python tests, build from source, then signoff's verdict.
check: setup test signoff

# Closed form against a transistor transient of the mixer at typical (recorded run).
crosscheck: setup
	$(PYTHON) tools/crosscheck.py --record docs/runs/crosscheck.md

# Planted-perturbation cross-checks of the closed form [R10]: copies under build/cf/,
# four analog-level transients (~20 CPU-min each, two at a time) and block runs; exit 1
# on a miss. EMF=0.002 runs them in the linear regime (record docs/runs/perturb_2mv.md).
EMF ?= 0.02
PERTURB_RECORD ?= docs/runs/perturb.md
perturb: setup
	$(PYTHON) tools/crosscheck.py --perturb --emf $(EMF) --record $(PERTURB_RECORD)

# Every block run at each locked corner [R21] (3-5 CPU-min per corner); exit 1 if one fails.
blocks-corners: deps
	$(PYTHON) -m kabir.blocks --corners all --workdir build/blocks-corners

# The mismatch bench's per-sample transient [R4, R10] (~14-19 CPU-min a sample, so run
# here, not by CI's bench): for each seed of MM_SEEDS at MM_CORNER, in one folder on one
# header and netlist, the block runs and the closed form (hrr3_db, hrr7_db) and the
# analog level's two-tone transient (tran_hrr3_db); record docs/runs/mismatch-tran.md.
# MM_SEEDS defaults to the worst sample of the CI run of a513133 (tt sample 1, 35.9 dB);
# the netlist is the cells.spice signoff writes for the mismatch bench (one sample of
# that bench is run to make it). MM_JOBS samples at a time, one ngspice each.
MM_SEEDS ?= 1
MM_CORNER ?= tt
MM_JOBS ?= 2
MM_CELLS := build/mismatch-tran/signoff/spec/mismatch/tt_sample_1/cells.spice
mismatch-tran: deps $(MM_CELLS)
	$(PYTHON) -m kabir.mismatch --tran --corner $(MM_CORNER) --seeds $(MM_SEEDS) --cells $(MM_CELLS) \
	  --workdir build/mismatch-tran --jobs $(MM_JOBS) --record docs/runs/mismatch-tran.md
$(MM_CELLS): build/extracted/npath_core_merged.spice cells/bias.spice cells/lna.spice cells/taps.spice cells/phasegen.spice
	signoff sim $(CONFIG) mismatch --corner tt --samples 1 -j 1 --out build/mismatch-tran/signoff

clean:
	rm -rf build
