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
clone of commit 828f54d (2026-12-21; the commits after it change documents, the
pending list's words, the late_clk5 bench's RF start and step limit and the order of
the project's rows, not the circuits), its folder
build/signoff/kabir_fold/spec/BENCH/CORNER. Every block is its schematic but
npath_core, which is its drawn layout's capacitance-only extraction (fingers merged):
"extracted core" below. LO 300 MHz, IF 15 MHz, -30 dBm available from 50 ohm,
default trims; "worst" is the worst of the five paths.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| phase error, worst path (deg) | max 5 | 0.12 | 0.27 | 0.32 | 0.04 | 0.08 | `mixer` |
| conversion gain, worst path (dB) | min 10 | 14.26 | 12.86 | 13.14 | 14.36 | 14.49 | `mixer` |
| HRR3, worst path (dB) | min 35 | 55.1 | 41.3 | 39.9 | 45.0 | 50.7 | `mixer` |
| HRR7, worst path (dB) | min 35 | 48.9 | 48.8 | 45.2 | 48.8 | 48.6 | `mixer` |
| supply power while mixing (mW) | max 24 at tt | 12.59 | 7.45 | 10.34 | 14.57 | 20.04 | `mixer` |
| enable to 1 dB (ns) | max 300 | 168 | 215 | 190 | 166 | 166 | `enable` |
| HRR3, worst of 16 mismatch samples, closed form on block runs (dB) | min 30 at tt | 35.2 (sample 11; median 40.1) | | | | | `mismatch` |
| power-down current (uA) | max 10 at ff_hot | 2.37 | 1.93 | 2.37 | 3.08 | **12.59** (pending) | `powerdown` |
| bias start-up to 5% (ns) | max 200 | 54 | 67 | 74 | 37 | 44 | `startup` |
| start-up injector after settling (% of reference) | max 1 | 1.4e-05 | 2.4e-08 | 4.9e-05 | 2.2e-06 | 7.1e-04 | `startup` |
| reference against design (%) | +-10 | +2.0 | +1.3 | +1.1 | +3.2 | +2.4 | `startup` |
| tap common-mode spread (mV) | max 5 | 0.05 | 0.05 | 0.38 | 0.38 | 0.11 | `taps` |
| highest tap common mode (V) | max 0.3 at ss_hot | 0.250 | 0.160 | 0.262 | 0.225 | 0.350 | `taps` |
| tap B/A against design (%) | +-1 | -0.16 | -0.11 | -0.12 | -0.22 | -0.18 | `taps` |
| tap C/A against design (%) | +-1 | -0.38 | -0.44 | -0.36 | -0.44 | -0.31 | `taps` |
| phases present (0.85 / 1.75 GHz) | min 10 | 10 / 10 | 10 / 10 | 10 / 10 | 10 / 10 | 10 / 10 | `phasegen` |
| smallest gap between phases (ps, 0.85 / 1.75 GHz) | min 0 | 27.5 / 26.4 | 22.9 / 22.5 | 36.4 / 40.2 | 20.8 / 20.4 | 24.0 / 23.3 | `phasegen` |
| even minus odd width (ps, 0.85 / 1.75 GHz) | -10 to +10 | 2.1 / 1.8 | -7.6 / **52.6** | 2.1 / **62.7** | -9.96 / **-10.3** | **-14.3 / -14.3** | `phasegen` (pending) |
| same-parity skew (ps, 0.85 / 1.75 GHz) | max 1 | 0.67 / 0.71 | 0.99 / **4.20** | **1.06 / 5.81** | 0.44 / 0.44 | 0.51 / 0.51 | `phasegen` (pending) |
| clk5 paused 5 us low and 5 us high in RUN: phases out of order | max 0 at ff_hot | | | | | 0 | `pause` |
| enable with clk5 2 us late: settle from clk5 (ns) / phase error (deg) | max 300 / max 5 at ff_hot | | | | | 8.0 / 0.09 | `late_clk5` |
| LNA gain, 315 MHz (dB) | stretch: min 17 | 19.7 | 18.8 | 19.1 | 20.1 | 20.0 | `lna` |
| NF estimate, DSB (dB) | stretch: max 12 | 8.3 | no value | 7.8 | 9.1 | 9.2 | `noise` |
| in-band IIP3 (dBm) | stretch: min -10 | -16.3 | not run | not run | not run | not run | `iip3` |

The drawn core alone (`signoff/npath_core.toml`, same run): DRC no violation, LVS
"110 devices and 28 ports match", 1778 fF of wiring; its row `hold_a` (a = T_slot /
tau, 0.12 +- 25%) is 0.109 at tt and 0.079 at ss_cold, pending. The planted faults
of the run: the layout fault (one switch's gate on the neighbouring phase line) is
caught by lvs; the tap-B fault by the taps bench's B/A row (see the run's faults
check).

The run's verdicts: `npath_core` SIGNOFF OPEN (`hold_a` pending), `kabir_fold`
SIGNOFF OPEN: every failed item stands in `signoff/pending` (power-down at ff_hot,
even/odd width and same-parity skew at the band's top edge, the logic rows, the
model's agreement goal); CI exit 0 after 98.6 minutes (`docs/ci-time.md`). The
late_clk5 figures are from that run's deck; the deck as committed now (RF from 300 ns
before clk5, 1 ns step limit) gave 8.2 ns and 0.09 deg at ff_hot in a `signoff sim`
beside it. Stretch rows missed: IIP3 -16.3 dBm, power-down at ff_hot (the every-corner
row), falling-edge skew and the largest gap at the slow corners.

Closed form and cross-checks: the closed form on block runs without mismatch gives
HRR3 43.7 dB at tt (`make blocks-corners`, schematic core before its extraction was
in use; 39.3-45.5 dB over the corners). The three
planted-perturbation cross-checks at EMF 2 mV (linear regime) agree on HRR3 within
0.44 dB and miss on HRR7 by ~3 dB (`docs/runs/perturb_2mv.md`); at 20 mV all miss
(`docs/runs/perturb.md`), for the reason under "Open items". NF is an estimate from
`.noise` (ngspice has no periodic noise analysis); at ss_cold its operating point did
not converge with the extracted core (no value; open).

## Open items

The full list, with each item's figures and attempts, is `signoff/pending`, which CI
prints. In short:
- `powerdown_current` at ff_hot (12.27 uA in the first run, attempt 1; the blocks'
  leakage shares are measured, the LNA's the largest);
- the phase generator at the band's top edge: `eo_width` and `same_parity_skew` miss
  at the slow corners at 1.75 GHz with the committed cell (attempts 2 and 3 of copies
  of the cell are recorded in `docs/runs/phasegen-attempts.md`, not landed);
- `hold_a` of the drawn core at the slow corners (a = 0.079 at ss_cold against
  0.12 +- 25%);
- the per-sample transient and the model in the mismatch bench (stretch rows
  `model_hrr3_worst`, `transistor_hrr3_worst`, the agreement goal, the seed test);
- the real-number model, the sequencer's logic bench, reset test and stock flow, and
  the two faults that come with them (the model's and the logic's).

The closed form is linear (the six-port front end solved by the conversion matrix):
at tt it gives HRR3 43.5 dB where the -30 dBm transient gives 60.1 dB, because the
taps compress unequally at that level and the A/C compensation was set on
large-signal transients; at EMF 2 mV the transient gives 44.8-45.2 dB (design notes,
"The closed form is linear"; `docs/runs/perturb.md`, `docs/runs/perturb_2mv.md`).

Documents: `docs/design-notes.md` (each design failure, its cause and fix),
`docs/review.md` (the design reviews' findings R1-R21 and what shows each),
`docs/ci-time.md` (what CI costs), `docs/tables-gmid.md` and `docs/tables-delay.md`
(the sizing tables, generated), `docs/runs/` (recorded runs), and
`docs/npath_core_layout.png` (the drawn core).

## Set-up and use

Two commands do all the set-up (Python packages from `requirements.txt`, the
sequencer's synthesis from source, the drawn core's layout, extraction and merged
netlist):

    make mixer    # the main job: the whole mixer with its sequencer at typical
    make check    # the tests: Python tests, build from source, then signoff run

`make check` is what CI runs (`.ci/run`). It needs the machine's `signoff` command, the
project's sign-off tool: `signoff run signoff/npath_core.toml` judges the drawn core
(DRC, LVS, extraction, its row) and `signoff run signoff/kabir_fold.toml` every row of
the specification at every corner; the last line of each is its verdict. Only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`, the one list of what is not met or not built yet. Also needed:
ngspice 45, Yosys with read_slang, KLayout, Magic and netgen, the IHP SG13G2 kit
under `$PDK_ROOT` (default /opt/pdk), Python 3.11.

Other targets: `make layout` (the drawn core: GDS, extraction, merged fingers), `make
tables` (gm/ID, switch and delay tables from ngspice sweeps, `docs/tables-*.md`), `make
seq` (the sequencer netlist), `make test`, `make crosscheck` (closed form against a
transistor transient at tt, `docs/runs/crosscheck.md`), `make perturb` (the three
planted-perturbation cross-checks, `docs/runs/perturb.md`; `EMF=0.002
PERTURB_RECORD=docs/runs/perturb_2mv.md` for the linear regime), `make
blocks-corners` (every block run at the five corners).

## Layout of the project

| path | what |
|---|---|
| `cells/` | one leaf a file, hand-written SPICE: `bias`, `lna`, `taps`, `phasegen`, `npath_core`; the levels `kabir_fold_analog` and `kabir_fold` |
| `layout/npath_core.py` | the drawn core: one gdstk script placing the kit's PCells, common-centroid floorplan (`make layout`) |
| `rtl/seq.sv`, `synth/seq.tcl`, `tools/netlist_spice.py` | the sequencer, its synthesis to the kit's cells and its transistor-level netlist (`build/seq/seq.spice`) |
| `benches/` | plain ngspice decks: one per bench that signoff runs, and the block runs `blk_*.sp` of the closed form |
| `kabir/` | measurement (raw reader, FFT figures, post-processors, phase edges), the closed form of the switched network, its block runs and the mismatch bench |
| `tests/` | tests of the measurement, model and tool code; `tests/cases/` holds inputs the project wrote; `tests/faults/` the planted faults |
| `tools/` | table generators, netlist writer, finger merger, cross-check, CI time and results tables |
| `signoff/` | the two configurations (`kabir_fold`, kind models; `npath_core`, kind analog), the project's copy of the locked limits, the pending list |
| `docs/` | design notes, review table, tables, CI time, recorded runs, the layout's picture |
