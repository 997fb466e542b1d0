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

RESULTS_TABLE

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
