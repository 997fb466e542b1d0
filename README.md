# kabir-fold

kabir-fold is a harmonic-rejection N-path downconversion mixer on IHP SG13G2
(sg13_lv devices, one 1.2 V supply) for a duty-cycled sub-GHz IoT radio. A 50 ohm RF
input, five differential baseband outputs at 72-degree steps, LO 170-350 MHz from a
5 x LO clock. Three amplifier taps weighted 1:1.618:1 and sampled at 72-degree
spacing null the 3rd and 7th LO harmonics without calibration; the 5th and 9th pass
and are left to the RF band filter. The architecture follows "Wideband Tunable N-Path
Mixer With Calibrated Harmonic Rejection Including the 7th LO Harmonic" (IEEE
Trans. Circuits and Systems I, 2024), sections II-III, without its calibration.

```
 rf_in --[lna: CG-CS balun]==lp/ln==> [taps: A, B = 1.618 A, C] ==a,b,c (3 diff lines)==+
                                                                                      |
 clk5 --[phasegen: clock gate, ring A (rise), ring B (fall), 10 AND]--ph0..9--> [npath_core:
                                                          10 drivers, 60 switches, 5 hold caps]==> bb0..4 p/n
 clk50, rst_n, en --[seq]--bias_en, ring_load, clk_en
                       \--> [bias: beta multiplier, start-up, pd, 4 trim DACs] --> i_cg i_cs i_tu i_tc
 bias_en also opens the LNA's supply header (power-down) and gates clk5 in phasegen.
```

## Results

Figures of the whole circuit on transistors, each from one run of `.ci/run` (`signoff
run signoff/npath_core.toml`, then `signoff run signoff/kabir_fold.toml`) in a clean
clone of commit 6e43669 (2026-12-22, a fresh Python virtual environment first on PATH;
every figure in the tables below that the run of cf889c2 also made is equal to it, and
every transistor figure to that of the run of a513133), its folder
build/signoff/kabir_fold/spec/BENCH/CORNER. Every block is its schematic but
npath_core, which is its drawn layout's capacitance-only extraction (fingers merged):
"extracted core" below (signoff's own table calls every row "schematic", as the
leaves other than the core have no layout). LO 300 MHz, IF 15 MHz, -30 dBm available
from 50 ohm, default trims; "worst" is the worst of the five paths.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| phase error, worst path (deg) | max 5 | 0.13 | 0.31 | 0.32 | 0.02 | 0.09 | `mixer` |
| conversion gain, worst path (dB) | min 10 | 14.11 | 12.59 | 13.01 | 14.19 | 14.39 | `mixer` |
| HRR3, worst path (dB) | min 35 | 55.4 | 39.9 | 40.0 | 44.7 | 50.4 | `mixer` |
| HRR7, worst path (dB) | min 35 | 48.9 | 47.5 | 45.7 | 48.4 | 48.5 | `mixer` |
| supply power while mixing (mW) | max 24 at tt | 12.37 | 7.28 | 10.16 | 14.31 | 19.75 | `mixer` |
| enable to 1 dB (ns) | max 300 | 167.6 | 213.6 | 186.9 | 166.2 | 166.4 | `mixer` (its start) |
| HRR3, worst of 16 mismatch samples, closed form on block runs (dB) | min 30 at tt | 35.9 (sample 1; median 40.1) | | | | | `mismatch` |
| power-down current (uA) | max 10 at ff_hot | 2.18 | (1.68) | (1.90) | (3.03) | 6.16 | `powerdown` (in brackets: the run of a513133; since, ff_hot and tt only) |
| bias start-up to 5% (ns) | max 200 | 52 | 66 | 72 | 36 | 42 | `startup` |
| start-up injector after settling (% of reference) | max 1 | 1.4e-05 | 2.5e-08 | 5.1e-05 | 2.3e-06 | 7.2e-04 | `startup` |
| reference against design (%) | +-10 | -0.46 | -2.69 | -1.27 | +0.35 | +0.72 | `startup` |
| tap common-mode spread (mV) | max 5 | 0.05 | 0.05 | 0.37 | 0.37 | 0.11 | `taps` |
| highest tap common mode (V) | max 0.3 at ss_hot | | | 0.256 | | | `taps` |
| tap B/A against design (%) | +-1 | -0.15 | -0.09 | -0.11 | -0.20 | -0.17 | `taps` |
| tap C/A against design (%) | +-1 | -0.37 | -0.43 | -0.36 | -0.43 | -0.31 | `taps` |
| tap gain at -30 dBm against -50 dBm, worst tap (dB) | +-0.1 | **-0.30** | **-0.61** | **-0.27** | **-0.34** | **-0.38** | `frontend` (pending) |
| phases present (0.85 / 1.75 GHz) | min 10 | 10 / 10 | 10 / 10 | 10 / 10 | 10 / 10 | 10 / 10 | `phasegen` |
| smallest gap between phases (ps, 0.85 / 1.75 GHz) | min 0 | 27.5 / 26.4 | 22.9 / 22.5 | 36.4 / 40.2 | 20.8 / 20.4 | 24.0 / 23.3 | `phasegen` |
| even minus odd width (ps, 0.85 / 1.75 GHz) | -10 to +10 | 2.1 / 1.8 | -7.6 / **52.6** | 2.1 / **62.7** | -9.96 / **-10.3** | **-14.3 / -14.3** | `phasegen` (pending) |
| same-parity skew (ps, 0.85 / 1.75 GHz) | max 1 | 0.67 / 0.71 | 0.99 / **4.20** | **1.06 / 5.81** | 0.44 / 0.44 | 0.51 / 0.51 | `phasegen` (pending) |
| clk5 paused 5 us low and 5 us high in RUN: phases out of order after each restart | max 0 at ff_hot | | | | | 0 | `pause` |
| enable with clk5 2 us late: settle from clk5 (ns) / phase error (deg) | max 300 / max 5 at ff_hot | | | | | 8.3 / 0.09 | `late_clk5` |
| LNA gain, 315 MHz (dB) | stretch: min 17 | 19.6 | 18.6 | 18.9 | 20.0 | 19.9 | `lna` |
| in-band IIP3, two tones at -34 dBm each (dBm) | stretch: min -10 | -16.8 | | | | | `iip3` |

The real-number model, the sequencer's benches and the folded NF estimate, same run
(the model: parameters from this corner's block runs; the noise: an estimate):

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| model HRR3, LO 300 MHz (dB) | min 35 | 44.92 | 45.75 | 45.26 | 39.80 | 42.74 | `model` |
| model HRR7, LO 300 MHz (dB) | min 35 | 52.03 | 52.64 | 50.38 | 49.72 | 50.51 | `model` |
| model conversion gain (dB) | | 14.46 | 13.43 | 13.73 | 14.55 | 14.62 | `model` |
| model HRR3, worst of 16 mismatch samples (dB) | stretch: min 30 | 35.90 (sample 1) | | | | | `mismatch` |
| NF estimate, DSB, folded [R15] (dB) | stretch: max 12 | 8.82 | 7.52 | 9.12 | 8.59 | 10.37 | `noise` (`kabir.noise`) |
| logic bench failures / outputs unknown after reset | 0 / 0 | 0 / 0 | | | | | `logic` |
| routed: DRC violations; setup / hold slack, slow and fast, 5% derate (ns) | 0; >= 0 | 0; +4.15 / +0.105 | | | | | `flow` |

The model against the closed form on one parameter set: gain within 0.02 dB, HRR3 and
HRR7 within 0.2 dB (`tests/test_model.py`); over the band and corners, within 0.2 dB
at every one of 25 points (`make model-band`, `docs/runs/model-band.md`: HRR3
32.2-46.8 dB over LO 170-350 MHz, below 35 dB at the band's low end at the fast
corners and, on transistors, at 350 MHz at the slow corners); over 24 mismatch
samples at tt within 0.25 dB (`make model-mismatch`, worst 35.79 dB). Logic bench: 0
failures in 37733 checks; reset test: 0 unknown outputs in 120 samples.
The planted faults: the tap-C fault (kc = ka) takes the model's
HRR3 to 33.85 dB at tt, caught by `model_hrr3_tt` (32.8-34.1 dB over the five corners
in the run of 4ab1714, when it aimed at `model_hrr3`), the BIAS fault gives the logic bench 101
failures, the tap-B fault fails the B/A row, the layout fault lvs. The datasheet
(`docs/datasheet.md`) gathers every row.

The drawn core alone (`signoff/npath_core.toml`, same run): DRC no violation, LVS
match, extraction capacitance only; its row `hold_a` (a = T_slot / tau, 0.12 +- 25%)
is 0.109 at tt, 0.079 at ss_cold and 0.083 at ss_hot, pending (attempts 2 and 3 meet
it on the schematic, not landed: `docs/runs/hold-attempts.md`). The planted faults
of the run: the layout fault (one switch's gate on the neighbouring phase line) is
caught by lvs; the tap-B fault by the taps bench's B/A row (the run's faults check).

The run's verdicts: `npath_core` SIGNOFF OPEN (`hold_a` pending), `kabir_fold`
SIGNOFF OPEN: every failed item stands in `signoff/pending` (even/odd width and
same-parity skew at the band's top edge, the taps' compression, the model's agreement
goal); CI exit 0 after 38.5 minutes, within the 90-minute budget (`docs/ci-time.md`;
the run of cf889c2 took 73.8 minutes on a slower day's machine). The enable row is read
from the mixer run since the enable bench, which repeated its start, went [R24].
Power-down at ff_hot is met since the LNA's supply header and the bias core's drain
switch (6.16 uA; design notes, "Power-down (R3)"). Stretch rows missed: IIP3 -16.8 dBm,
the falling-edge skew and the largest gap between phases at the slow corners.

Closed form and cross-checks: the closed form on block runs without mismatch gives
HRR3 43.7 dB at tt (`make blocks-corners`, schematic core before its extraction was
in use; 39.3-45.5 dB over the corners). The three
planted-perturbation cross-checks at EMF 2 mV (linear regime) agree on HRR3 within
0.44 dB and miss on HRR7 by ~3 dB (`docs/runs/perturb_2mv.md`); at 20 mV all miss
(`docs/runs/perturb.md`), for the reason under "Open items". NF is an estimate from
`.noise` (ngspice has no periodic noise analysis): the front end's `.noise` at every
sideband and the switches' thermal noise, folded by the conversion matrix
(`kabir.noise`); 12.26 dB SSB at tt. IIP3 trade attempts: `docs/runs/iip3-attempts.md`
(best -14.23 dBm, not landed). The per-sample transient of the mismatch bench (`make
mismatch-tran`) on the CI run's worst sample (sample 1) gives 38.12 dB at 20 mV against
the model's 35.90 dB and the closed form's 35.93 dB on the same block runs
(`docs/runs/mismatch-tran.md`).

## Open items

The full list, with each item's figures and attempts, is `signoff/pending`, which CI
prints. In short:
- the phase generator at the band's top edge: `eo_width` and `same_parity_skew` miss
  at the slow corners at 1.75 GHz with the committed cell (attempts 2 and 3 of copies
  of the cell are recorded in `docs/runs/phasegen-attempts.md`, not landed);
- `hold_a` of the drawn core at the slow corners (a = 0.079 at ss_cold against
  0.12 +- 25%): attempts 2 and 3 (larger switches) meet it on the schematic and are
  recorded in `docs/runs/hold-attempts.md`, not landed (each needs the core redrawn
  and costs the phase generator's even/odd width and some power-down current);
- the mismatch bench's transistor stretch row and the model's agreement goal: the
  per-sample transient runs by `make mismatch-tran` for chosen seeds, not in CI (16
  samples would take 4-5 CPU-hours); the model's figure (`model_hrr3_db`) is measured
  in CI on every sample. On the worst sample the model is 2.22 dB from the transient at
  -30 dBm (35.90 against 38.12 dB), over the 2 dB goal, and 0.66 dB from it at 2 mV
  (35.24 dB), where the taps do not compress; with per-tone gains from a large-signal
  transient of the front end the model comes within 1.33 dB (not landed: its block runs
  do not fit CI's budget; `docs/runs/model-agreement.md`);
- the rejection off its one test point (the network, chosen once): the taps compress
  unequally, so HRR3 at tt is 46.3 dB at -50 dBm, 55.4 at -30, 36.7 at -25 and 23.8
  at -20 dBm, 34.6 dB at -25 dBm at ss_hot (`make levels`, `docs/runs/levels.md`); the
  frontend bench's row `tap_compression` (+-0.1 dB at -30 dBm) reads 0.27-0.61 dB;
  headroom attempts 2-5 on copies of the taps (`docs/runs/headroom-attempts.md`; best:
  pseudo-differential pairs, 0.05-0.10 dB at four corners, 0.19 at ff_hot) are not
  landed, as each raises the taps' output resistance and so moves the hold network;
  one A/C load pair over the band (`make compensate`, `docs/runs/compensate.md`) holds
  34.5 dB at best on the landed network, 36.0 / 37.7 dB as two settings split at
  250 MHz; the band study of the best taps, and their whole-mixer check (HRR3 41-44 dB
  from -50 to -25 dBm at tt, but 32.2 dB at ss_cold: a weight error at the slow corners
  not found yet): `docs/runs/network-study.md`. The rows at
  -50 and -25 dBm and at 170 MHz, and the model sweep's rows, come with that network
  (`network_rows`);
- IIP3 (stretch): -16.8 dBm at tt against -10, at -34 dBm per tone where IM3 rises
  2.9 dB per dB (`docs/runs/levels.md`); trade attempts s1-s6 in
  `docs/runs/iip3-attempts.md` (best -14.23 dBm at -25 dBm per tone, not landed: it
  costs ~4.6 dB of HRR3 and leaves 0.31 dB of gain margin at ss_cold);
- the specification's 30-minute aim for CI: the run took 38.5 minutes on 8 cores
  (73.8 on the day before's machine), within the 90-minute budget; its cost is the
  whole-circuit transients at five corners (`docs/ci-time.md`).

The closed form is linear (the six-port front end solved by the conversion matrix):
at tt it gives HRR3 43.5 dB where the -30 dBm transient gives 60.1 dB, because the
taps compress unequally at that level and the A/C compensation was set on
large-signal transients; at EMF 2 mV the transient gives 44.8-45.2 dB (design notes,
"The closed form is linear"; `docs/runs/perturb.md`, `docs/runs/perturb_2mv.md`).

Documents: `docs/design-notes.md` (each design failure, its cause and fix),
`docs/review.md` (the design reviews' findings R1-R25, R29, R30, R33 and what shows each),
`docs/ci-time.md` (what CI costs), `docs/tables-gmid.md` and `docs/tables-delay.md`
(the sizing tables, generated), `docs/runs/` (recorded runs), and
`docs/npath_core_layout.png` (the drawn core).

## Set-up and use

Two commands do all the set-up (Python packages from `requirements.txt`, the
sequencer's synthesis from source, the drawn core's layout, extraction and merged
netlist):

    make mixer    # the main job: the whole mixer with its sequencer at typical
    make -j2 check    # the tests: build from source, then the Python tests beside signoff run

`make -j2 check` is what CI runs (`.ci/run`, after building the set-up with `make -j4
setup`). It needs the machine's `signoff` command, the
project's sign-off tool: `signoff run signoff/npath_core.toml` judges the drawn core
(DRC, LVS, extraction, its row) and `signoff run signoff/kabir_fold.toml` every row of
the specification at every corner; the last line of each is its verdict. Only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`, the one list of what is not met or not built yet. Also needed:
ngspice 45, Yosys with read_slang, KLayout, Magic and netgen, Verilator 5 (the model
and the logic bench), Icarus Verilog (the reset test), OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow; the sequencer's
stock flow), the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), Python 3.11.

Other targets: `make layout` (the drawn core: GDS, extraction, merged fingers), `make
tables` (gm/ID, switch and delay tables from ngspice sweeps, `docs/tables-*.md`), `make
seq` (the sequencer netlist), `make test`, `make crosscheck` (closed form against a
transistor transient at tt, `docs/runs/crosscheck.md`), `make perturb` (the three
planted-perturbation cross-checks, `docs/runs/perturb.md`; `EMF=0.002
PERTURB_RECORD=docs/runs/perturb_2mv.md` for the linear regime), `make
blocks-corners` (every block run at the five corners), `make mismatch-tran` (the
mismatch bench's per-sample transient beside its closed form and the model, for the
seeds in `MM_SEEDS`, `docs/runs/mismatch-tran.md`), `make model` and `make logic` (the
real-number model's and the logic bench's Verilator builds), `make model-band` (the
model over LO 170-350 MHz at every corner, `docs/runs/model-band.md`), `make
model-mismatch` (the model over mismatch samples `MODEL_SEEDS` at tt,
`docs/runs/model-mismatch.md`), `make compensate` (one A/C load-factor pair for the
band sweep's block runs, `COMP_HOLD` scales the hold capacitance, `docs/runs/compensate.md`),
`make levels` (the whole mixer at -50 to -20 dBm, the frontend bench at every corner and
the iip3 bench at two levels, `docs/runs/levels.md`), `make iip3` (the iip3 bench at tt),
`make flow` (the sequencer through the stock OpenROAD flow). `python3 tools/plots.py` makes the datasheet's plots from recorded runs.

## Layout of the project

| path | what |
|---|---|
| `cells/` | one leaf a file, hand-written SPICE: `bias`, `lna`, `taps`, `phasegen`, `npath_core`; the levels `kabir_fold_analog` and `kabir_fold` |
| `layout/npath_core.py` | the drawn core: one gdstk script placing the kit's PCells, common-centroid floorplan (`make layout`) |
| `rtl/seq.sv`, `synth/seq.tcl`, `tools/netlist_spice.py` | the sequencer, its synthesis to the kit's cells and its transistor-level netlist (`build/seq/seq.spice`) |
| `model/` | the real-number SystemVerilog model (`kabir_fold_model.sv` with `pg_model.sv`, `npath_model.sv` and `rtl/seq.sv`), its mixer bench, the sequencer's logic bench and reset test |
| `flow/` | the sequencer through the kit's stock OpenROAD flow and its slow/fast timing (`flow/run.py`, `flow/README.md`) |
| `benches/` | plain ngspice decks: one per bench that signoff runs, and the block runs `blk_*.sp` of the closed form |
| `kabir/` | measurement (raw reader, FFT figures, post-processors, phase edges), the closed form of the switched network, its block runs, the mismatch bench, the model's parameters and runs (`model.py`), the logic bench (`logic.py`), the NF estimate (`noise.py`), one A/C load pair over a set of block runs (`compensate.py`) |
| `tests/` | tests of the measurement, model and tool code; `tests/cases/` holds inputs the project wrote; `tests/faults/` the planted faults |
| `tools/` | table generators, netlist writer, finger merger, cross-check, CI time and results tables, the level record (`levels.py`), the load-factor check of a copied taps cell (`kcheck.py`) |
| `signoff/` | the two configurations (`kabir_fold`, kind models; `npath_core`, kind analog), the project's copy of the locked limits, the pending list |
| `docs/` | the datasheet (`datasheet.md`) and its plots (`plots/`, from `tools/plots.py`), design notes, review table, tables, CI time, recorded runs, the layout's picture |
