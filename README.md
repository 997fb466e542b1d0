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
```

## Results

Figures of the whole circuit on transistors (schematic with estimated wire loads:
nothing is drawn yet), each from one run of `signoff run signoff/kabir_fold.toml`
in a clean clone of commit bb64f2d (2026-12-20; the commits after it change
documents, the pending list and the delay-table generator, not the circuits or
benches), its folder build/signoff/kabir_fold/spec/BENCH/CORNER; LO 300 MHz, IF 15 MHz, -30 dBm available from
50 ohm, default trims. "Worst" is the worst of the five paths.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| phase error, worst path (deg) | max 5 | 0.02 | 0.69 | 0.61 | 0.02 | 0.04 | `mixer` |
| conversion gain, worst path (dB) | min 10 | 14.40 | 13.03 | 13.55 | 14.44 | 14.58 | `mixer` |
| HRR3, worst path (dB) | min 35 | 59.4 | 36.3 | 39.2 | 43.8 | 47.3 | `mixer` |
| HRR7, worst path (dB) | min 35 | 52.1 | 45.9 | 49.9 | 49.9 | 50.2 | `mixer` |
| supply power while mixing (mW) | max 24 at tt | 11.38 | 6.49 | 9.37 | 13.10 | 18.54 | `mixer` |
| enable to 1 dB (ns) | max 300 | 168 | 214 | 190 | 166 | 166 | `enable` |
| power-down current (uA) | max 10 at ff_hot | 2.35 | 1.93 | 2.36 | 3.06 | 12.27 | `powerdown` |
| bias start-up to 5% (ns) | max 200 | 54 | 67 | 74 | 37 | 44 | `startup` |
| start-up injector after settling (% of reference) | max 1 | 1.4e-05 | 2.4e-08 | 4.9e-05 | 2.2e-06 | 7.1e-04 | `startup` |
| reference against design (%) | +-10 | +2.0 | +1.3 | +1.1 | +3.2 | +2.4 | `startup` |
| tap common-mode spread (mV) | max 5 | 0.05 | 0.05 | 0.38 | 0.38 | 0.11 | `taps` |
| highest tap common mode (V) | max 0.3 at ss_hot | 0.250 | 0.160 | 0.262 | 0.225 | 0.350 | `taps` |
| LNA gain, 315 MHz (dB) | stretch: min 17 | 19.7 | 18.8 | 19.1 | 20.2 | 20.0 | `lna` |
| NF estimate, DSB (dB) | stretch: max 12 | 8.4 | 7.9 | 7.9 | 9.2 | 9.3 | `noise` |
| in-band IIP3 (dBm) | stretch: min -10 | -16.2 | not run | not run | not run | not run | `iip3` |

That run's verdict was SIGNOFF FAIL: `powerdown_current` was missed at ff_hot (12.27
uA against 10; it now stands in `signoff/pending` with its figure, attempt 1 of 3),
and two pending rows stood over the stretch rows `model_hrr3_worst` and
`transistor_hrr3_worst`, under which nothing fails, which signoff refuses (they were
replaced by a project item). Every other failing item was pending. No whole run has
been made since those two changes to the pending list. `iip3` runs at typical only,
as its locked row does (CI time, `docs/ci-time.md`); every other bench runs at all
five corners.

Estimates and closed form: NF (DSB, one path) 8.4 dB at tt from `.noise` of the front
end with the effective-LO folding (`benches/noise.sp`: an estimate, ngspice has no
periodic noise analysis). The closed form of the switched network on block runs of
the schematic at tt gives cg 14.47 dB, HRR3 50.4 dB, HRR7 61.4 dB, phase error
0.04 deg (`docs/runs/crosscheck.md`, `make crosscheck`, with the transient beside it).

Open items (the full list is `signoff/pending`): the mismatch run and the
real-number model, the sequencer's logic bench, reset test and flow, the drawn and
extracted switch core, the phase generator's block bench, the R2 mode-change
benches, and the four planted faults.

Documents: `docs/design-notes.md` (each design failure, its cause and fix),
`docs/review.md` (the design review's findings R1-R9 and what shows each),
`docs/ci-time.md` (what CI costs), `docs/tables-gmid.md` and `docs/tables-delay.md`
(the sizing tables, generated).

## Set-up and use

Two commands do all the set-up (Python packages from `requirements.txt`, the
sequencer's synthesis from source):

    make mixer    # the main job: the whole mixer with its sequencer at typical
    make check    # the tests: Python tests, build from source, then signoff run

`make check` is what CI runs (`.ci/run`). It needs the machine's `signoff` command, the
project's sign-off tool: `signoff run signoff/kabir_fold.toml` judges every row of the
specification at every corner, and its last line is the verdict. Only **SIGNOFF
PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the one list of what is not met or not built yet, which CI prints.
Also needed: ngspice 45, Yosys with read_slang, the IHP SG13G2 kit under
`$PDK_ROOT` (default /opt/pdk), Python 3.11.

Other targets: `make tables` (gm/ID, switch and delay tables from ngspice sweeps,
`docs/tables-*.md`), `make seq` (the sequencer netlist), `make test`, `make
crosscheck` (closed form against a transistor transient, recorded in
`docs/runs/crosscheck.md`).

## Layout of the project

| path | what |
|---|---|
| `cells/` | one leaf a file, hand-written SPICE: `bias`, `lna`, `taps`, `phasegen`, `npath_core`; the levels `kabir_fold_analog` and `kabir_fold` |
| `rtl/seq.sv`, `synth/seq.tcl`, `tools/netlist_spice.py` | the sequencer, its synthesis to the kit's cells and its transistor-level netlist (`build/seq/seq.spice`) |
| `benches/` | plain ngspice decks, one per bench that signoff runs |
| `kabir/` | measurement (raw reader, FFT figures, post-processors) and the closed-form model of the switched network |
| `tests/` | tests of the measurement and model code; `tests/cases/` holds inputs the project wrote |
| `tools/` | table generators, netlist writer, cross-check |
| `signoff/` | the configuration, the project's copy of the locked limits, the pending list |
| `docs/` | design notes, review table, tables, CI time, recorded runs |
