# kabir-fold: build, run and test.
#   make mixer   set up, then run the whole mixer at typical (the main job)
#   make -j2 check   set up, then the tests: the Python tests beside the signoff runs
SHELL := /bin/bash
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp
# One thread a process: signoff runs eight benches at once on the eight cores, and the
# closed form's numpy would otherwise start a BLAS thread per core in each of them.
export OMP_NUM_THREADS ?= 1
export OPENBLAS_NUM_THREADS ?= 1
CONFIG := signoff/kabir_fold.toml

.PHONY: all setup deps seq layout model tables mixer test signoff check crosscheck perturb blocks-corners mismatch-tran model-band compensate model-mismatch flow logic iip3 levels levels-mixer levels-frontend levels-iip3 clean
all: seq

# Python packages the project imports (pinned in requirements.txt). Every rule that runs
# the project's Python waits for them (order-only `| build/.deps`), so that `make -j`
# never starts a script beside the install that it needs [R22].
deps: build/.deps
build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

# The sequencer: SystemVerilog -> kit standard cells (Yosys) -> transistor-level SPICE.
seq: build/seq/seq.spice
build/seq/seq.spice: rtl/seq.sv synth/seq.tcl tools/netlist_spice.py | build/.deps
	yosys -q -c synth/seq.tcl
	$(PYTHON) tools/netlist_spice.py build/seq/seq.json $@

# The sequencer through the kit's stock OpenROAD flow (flow/README.md): its simulated
# gate netlist placed, routed and timed at the slow and fast corners (build/flow/main).
flow: seq | build/.deps
	$(PYTHON) flow/run.py

# The drawn core: layout/npath_core.py writes the GDS from the kit's PCells; signoff
# extracts it (Magic, capacitance only; extracted="" gives Magic's own netlist) and
# tools/merge_fingers.py merges each device's fingers into the netlist signoff simulates.
layout: deps build/extracted/npath_core_merged.spice
build/layout/npath_core.gds: layout/npath_core.py | build/.deps
	$(PYTHON) layout/npath_core.py
build/extracted/npath_core_merged.spice: build/layout/npath_core.gds cells/npath_core.spice tools/merge_fingers.py | build/.deps
	signoff extract signoff/npath_core.toml npath_core -D extracted=
	$(PYTHON) tools/merge_fingers.py build/extracted/npath_core.spice $@

# The real-number model (model/*.sv with rtl/seq.sv and the kit's cell Verilog for its
# clock gate), built by Verilator into its mixer bench (model/kabir_fold_model_tb.sv);
# kabir.model writes its parameter files from block runs and runs it.
KIT_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
MODEL_SV := model/kabir_fold_model.sv model/pg_model.sv model/npath_model.sv rtl/seq.sv
VERILATOR_FLAGS := --binary --timing -O3 -Wno-fatal -Wno-lint -Wno-style -Wno-SPECIFYIGN -Wno-ZERODLY
model: build/model/obj/Vkabir_fold_model_tb
build/model/obj/Vkabir_fold_model_tb: model/kabir_fold_model_tb.sv $(MODEL_SV)
	@mkdir -p build/model
	verilator $(VERILATOR_FLAGS) --top-module kabir_fold_model_tb -Mdir build/model/obj $^ \
	  $(KIT_V)/sg13g2_stdcell.v $(KIT_V)/sg13g2_udp.v > build/model/verilator.log 2>&1 \
	  || { tail -20 build/model/verilator.log; exit 1; }

# The sequencer's logic bench (kabir.logic): the self-checking bench of seq and the phase
# logic inside the model (model/logic_tb.sv), built by Verilator with the model's flags.
# (kabir.logic compiles the reset test itself, with Icarus, on the netlist it is given.)
logic: build/logic/obj/Vlogic_tb
build/logic/obj/Vlogic_tb: model/logic_tb.sv $(MODEL_SV)
	@mkdir -p build/logic
	verilator $(VERILATOR_FLAGS) --top-module logic_tb -Mdir build/logic/obj $^ \
	  $(KIT_V)/sg13g2_stdcell.v $(KIT_V)/sg13g2_udp.v > build/logic/verilator.log 2>&1 \
	  || { tail -20 build/logic/verilator.log; exit 1; }

setup: deps seq layout model logic

# gm/ID, switch and delay tables from ngspice sweeps (docs/tables-*.md).
tables: deps
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/delays.py

# The main job: the whole mixer with its sequencer at typical.
mixer: setup
	signoff sim $(CONFIG) mixer --corner tt

test: deps model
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
# header and netlist, the block runs, the closed form and the model (hrr3_db, hrr7_db,
# model_hrr3_db) and the analog level's two-tone transient (tran_hrr3_db); record
# docs/runs/mismatch-tran.md. MM_SEEDS defaults to the worst sample of the CI run of
# a513133 (tt sample 1, 35.9 dB); the netlist is the cells.spice signoff writes for the
# mismatch bench (two samples of that bench are run to make it: signoff sim takes no
# single sample). MM_JOBS samples at a time, one ngspice each.
MM_SEEDS ?= 1
MM_CORNER ?= tt
MM_JOBS ?= 2
MM_CELLS := build/mismatch-tran/signoff/spec/mismatch/tt_sample_1/cells.spice
mismatch-tran: deps model $(MM_CELLS)
	$(PYTHON) -m kabir.mismatch --tran --corner $(MM_CORNER) --seeds $(MM_SEEDS) --cells $(MM_CELLS) \
	  --workdir build/mismatch-tran --jobs $(MM_JOBS) --record docs/runs/mismatch-tran.md
$(MM_CELLS): build/extracted/npath_core_merged.spice cells/bias.spice cells/lna.spice cells/taps.spice cells/phasegen.spice | build/.deps
	signoff sim $(CONFIG) mismatch --corner tt --samples 2 -j 2 --out build/mismatch-tran/signoff

# The model over the band (LO 170-350 MHz at every corner) and over mismatch samples
# (tt, LO 300 MHz): each point from its own block runs (~3.5 CPU-min), then the model;
# every point is recorded, failures too (docs/runs/model-band.md and .csv,
# docs/runs/model-mismatch.md and .csv). SWEEP_JOBS points at a time, one ngspice each.
SWEEP_JOBS ?= 4
MODEL_SEEDS ?= 1-24
model-band: setup
	$(PYTHON) -m kabir.model --band --corners all --jobs $(SWEEP_JOBS) --workdir build/model-band \
	  --record docs/runs/model-band.md
model-mismatch: setup
	$(PYTHON) -m kabir.model --mismatch --corners tt --los 300e6 --seeds $(MODEL_SEEDS) --jobs $(SWEEP_JOBS) \
	  --workdir build/model-mismatch --record docs/runs/model-mismatch.md

# One A/C load-factor pair for the band's block runs (kabir.compensate: minimax of the
# closed form's HRR3/HRR7 over every point and path; reads build/model-band, runs nothing;
# record docs/runs/compensate.md).
COMP_HOLD ?= 1
compensate: deps
	$(PYTHON) -m kabir.compensate build/model-band/*_lo* --hold-scale $(COMP_HOLD)

# In-band IIP3 at tt (the stretch row iip3, two tones at -34 dBm each; ~31 CPU-min).
iip3: setup
	signoff sim $(CONFIG) iip3 --corner tt --out build/signoff/iip3

# The rejection and gain against the input level [R23, R29] (record docs/runs/levels.md,
# tools/levels.py): the whole mixer at tt at -50, -30, -25 and -20 dBm and at ss_hot at
# -25 dBm (40-65 CPU-min a run), the frontend bench at every corner (~2 each), the iip3
# bench at tt at -34 and -30 dBm per tone (~31 each). `make -j3 levels` runs the three
# groups side by side; LEVELS_JOBS runs of a group at a time, one ngspice each.
LEVELS_JOBS ?= 4
levels-mixer: setup
	signoff sim $(CONFIG) mixer --corner tt --at emf=0.002,0.02,0.0356,0.0632 -j $(LEVELS_JOBS) --out build/levels/mixer_tt
	signoff sim $(CONFIG) mixer --corner ss_hot --at emf=0.0356 --out build/levels/mixer_ss_hot
levels-frontend: setup
	signoff sim $(CONFIG) frontend --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j $(LEVELS_JOBS) --out build/levels/frontend
levels-iip3: setup
	signoff sim $(CONFIG) iip3 --corner tt --at emf=0.0126,0.02 -j 2 --out build/levels/iip3
levels: levels-mixer levels-frontend levels-iip3 | build/.deps
	$(PYTHON) tools/levels.py --dir build/levels --record docs/runs/levels.md

clean:
	rm -rf build
