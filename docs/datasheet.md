# kabir_fold: harmonic-rejection N-path downconversion mixer, IHP SG13G2

Product IP for a duty-cycled sub-GHz IoT receiver: an LNA with a single-ended 50 ohm
input, three weighted amplifier taps, and a five-path passive mixer clocked by ten
1/10-duty phases, giving five differential basebands at 72-degree steps. The taps
(1 : 1.618 : 1, sampled 72 degrees apart) null the 3rd and 7th LO harmonics without
calibration; the 5th and 9th pass and are left to the RF band filter. An on-chip
sequencer (50 MHz) sequences bias, phase generator and ready. One 1.2 V supply,
sg13_lv devices only. The architecture follows "Wideband Tunable N-Path Mixer With
Calibrated Harmonic Rejection Including the 7th LO Harmonic" (IEEE Trans. Circuits
and Systems I, 2024), sections II-III, without its calibration.

Where each figure comes from is given beside it: **transistors** (the whole circuit
in ngspice, every analog block as its schematic and the drawn core as its
capacitance-only extraction, "extracted core"), **model** (the real-number model,
`model/kabir_fold_model.sv`, parameterised from block runs of the same netlist at the
same corner and LO) or **estimate** (NF, from `.noise`).

## Pins

| pin | dir | what |
|---|---|---|
| vdd, vss | supply | 1.08-1.32 V, one supply |
| rf_in | in | RF, 50 ohm; sits at the CG input's bias (~0.25 V): couple the source through a DC block (100 pF in every bench) |
| clk5 | in | 5 x LO, 0.85-1.75 GHz (LO 170-350 MHz), 0 to vdd; 50% duty (tolerance below) |
| clk50 | in | sequencer clock, 50 MHz, 0 to vdd |
| rst_n | in | asynchronous reset, active low: sequencer to OFF |
| en | in | enable; synchronised in the IP |
| trim_cg3..0, trim_cs3..0, trim_tu3..0, trim_tc3..0 | in | bias trims (LNA CG, LNA CS, tap unit, tap C), 4 bits each, MSB first; tie to the rails at code 1000 (every figure here is at 1000) |
| bb0p, bb0n ... bb4p, bb4n | out | five differential basebands; path k leads path 0 by 72k degrees at the LO+IF tone; DC level ~0.25 V (the taps' output common mode); drive a capacitive next stage (0.5 pF per pin in every bench), no DC load |
| ready | out | high while mixing (RUN) |

The real-number model has the same ports (supply, rf_in and the basebands as reals;
rf_in there is the 50 ohm source's EMF).

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08-1.32 V (1.2 V typical) |
| temperature | -40 to 85 C |
| corners judged | tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C), ff_hot (1.32 V, 85 C); passives worst case at ss, best case at ff |
| LO | 170-350 MHz (clk5 0.85-1.75 GHz); the binding rows are at LO 300 MHz |
| IF | tested at 15 MHz |
| RF level | -30 dBm available from 50 ohm (EMF 20 mV peak) |
| clk5 duty | 50 +- 0.7% at tt, 1.75 GHz: the phases' even/odd width moves ~11.5 ps per 1% of duty (phasegen bench at 49% and 51%: -9.8 and +13.3 ps, design notes "clk5 duty"); with the even/odd width row at +-10 ps this leaves ~0.7% at tt and none at ff_hot (-14.3 ps at 50%) or at the slow corners at 1.75 GHz, where the row is unmet (pending `eo_width`); at 0.85 GHz the width error at 50% duty is -14.3 to +2.1 ps over the corners |

## Results

LO 300 MHz, IF 15 MHz, -30 dBm available, trims 1000, worst of the five paths.
Transistor figures: one run of `.ci/run` on a clean clone of commit 6e43669
(docs/ci-time.md; every figure that the run of cf889c2 also made equal to it, and every
transistor figure to that of the run of a513133; the power-down figures at ss_cold,
ss_hot and ff_cold, in brackets, from the run of a513133, whose cells are these). Model figures: the model bench (`model`) of the same run, at each corner from that
corner's block runs (the band sweep's LO 300 MHz points, `make model-band`, agree
within 0.01 dB).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| conversion gain, EMF to differential baseband (dB) | min 10 | 14.11 | 12.59 | 13.01 | 14.19 | 14.39 | transistors, `mixer` |
| HRR3 (dB) | min 35 | 55.4 | 39.9 | 40.0 | 44.7 | 50.4 | transistors, `mixer` |
| HRR7 (dB) | min 35 | 48.9 | 47.5 | 45.7 | 48.4 | 48.5 | transistors, `mixer` |
| phase error between paths (deg) | max 5 | 0.13 | 0.31 | 0.32 | 0.02 | 0.09 | transistors, `mixer` |
| supply power while mixing (mW) | max 24 at tt | 12.37 | 7.28 | 10.16 | 14.31 | 19.75 | transistors, `mixer` |
| enable, en to basebands within 1 dB (ns) | max 300 | 167.6 | 213.6 | 186.9 | 166.2 | 166.4 | transistors, `mixer` (its start) |
| power-down current (uA) | max 10 at ff_hot | 2.18 | (1.68) | (1.90) | (3.03) | 6.16 | transistors, `powerdown` |
| HRR3, worst of 16 mismatch samples at tt (dB) | min 30 | 35.9 (sample 1) | | | | | closed form on transistor block runs, `mismatch` |
| HRR3 (dB), model | min 35 (project row) | 44.92 | 45.75 | 45.26 | 39.80 | 42.74 | model, `model` |
| HRR7 (dB), model | min 35 (project row) | 52.03 | 52.64 | 50.38 | 49.72 | 50.51 | model, `model` |
| conversion gain (dB), model | | 14.46 | 13.43 | 13.73 | 14.55 | 14.62 | model, `model` |
| HRR3, worst of 16 mismatch samples at tt, model (dB) | stretch: min 30 | 35.90 (sample 1) | | | | | model on each sample's block runs, `mismatch` |
| HRR3 of that sample, transistor transient at -30 dBm (dB) | stretch: min 30 | 38.12 (sample 1) | | | | | transistors, `make mismatch-tran` (outside CI) |
| model against that transient, abs(35.90 - 38.12) (dB) | goal: max 2 | **2.22** | | | | | goal `model_hrr3_agreement_db` (unmet, pending; 0.66 against the transient at 2 mV, 1.33 with large-signal per-tone gains, not landed: docs/runs/model-agreement.md) |
| bias start-up to 5% (ns) | max 200 | 52 | 66 | 72 | 36 | 42 | transistors, `startup` |
| start-up injector after settling (% of reference) | max 1 | 1.4e-05 | 2.5e-08 | 5.1e-05 | 2.3e-06 | 7.2e-04 | transistors, `startup` |
| reference current against design (%) | +-10 | -0.46 | -2.69 | -1.27 | +0.35 | +0.72 | transistors, `startup` |
| tap output common modes, spread (mV) | max 5 | 0.05 | 0.05 | 0.37 | 0.37 | 0.11 | transistors, `taps` |
| highest tap output common mode (V) | max 0.3 at ss_hot | | | 0.256 | | | transistors, `taps` |
| tap B/A gain ratio against 1.7818 (%) | +-1 | -0.15 | -0.09 | -0.11 | -0.20 | -0.17 | transistors, `taps` |
| tap C/A gain ratio against 1.2368 (%) | +-1 | -0.37 | -0.43 | -0.36 | -0.43 | -0.31 | transistors, `taps` |
| tap gain at -30 dBm against -50 dBm, worst tap, LO+IF (dB) | +-0.1 (project row) | **-0.30** | **-0.61** | **-0.27** | **-0.34** | **-0.38** | transistors, `frontend` (unmet, pending) |
| phases present, 0.85 / 1.75 GHz clk5 | 10 | 10 / 10 | 10 / 10 | 10 / 10 | 10 / 10 | 10 / 10 | transistors, `phasegen` |
| smallest gap between phases (ps) | min 0 | 27.5 / 26.4 | 22.9 / 22.5 | 36.4 / 40.2 | 20.8 / 20.4 | 24.0 / 23.3 | transistors, `phasegen` |
| even minus odd phase width (ps) | +-10 | 2.1 / 1.8 | -7.6 / **52.6** | 2.1 / **62.7** | -9.96 / **-10.3** | **-14.3 / -14.3** | transistors, `phasegen` (unmet, pending) |
| same-parity edge skew (ps) | max 1 | 0.67 / 0.71 | 0.99 / **4.20** | **1.06 / 5.81** | 0.44 / 0.44 | 0.51 / 0.51 | transistors, `phasegen` (unmet, pending) |
| clk5 held 5 us low and 5 us high in RUN: phases out of order after each restart | 0 at ff_hot | | | | | 0 | transistors, `pause` |
| enable with clk5 2 us late: settle from clk5 (ns) / phase error (deg) | 300 / 5 at ff_hot | | | | | 8.3 / 0.09 | transistors, `late_clk5` |
| hold factor a = T_slot / tau of the drawn core | 0.09-0.15 | 0.109 | **0.079** | **0.083** | 0.131 | 0.127 | extracted core, `npath_core` (unmet, pending) |
| sequencer logic bench failures / outputs unknown after reset | 0 / 0 | 0 / 0 | | | | | model (seq RTL) and Icarus on the seq netlist, `logic` |
| sequencer routed: DRC violations; slack at slow and fast, 5% derate (ns) | 0; >= 0 | 0; setup +4.15 (slow), hold +0.105 (fast) | | | | | OpenROAD stock flow, `flow` |
| LNA gain, 315 MHz (dB) | stretch: min 17 | 19.6 | 18.6 | 18.9 | 20.0 | 19.9 | transistors, `lna` |
| NF, DSB (dB) | stretch: max 12 | 8.82 | 7.52 | 9.12 | 8.59 | 10.37 | estimate (12.26 dB SSB at tt): `.noise` of the front end and the switches' thermal noise folded by the conversion matrix, `noise` |
| in-band IIP3, two tones at -34 dBm each (dBm) | stretch: min -10 | **-16.8** | | | | | transistors, `iip3` (IM3 rising 2.9 dB per dB, docs/runs/levels.md; trade attempts docs/runs/iip3-attempts.md, best -14.23 at -25 dBm per tone) |

Bold: unmet. Each unmet row stands in `signoff/pending` with its attempts and best
figure (README, "Open items").

### Power by block (transistors)

Each block's supply power in its own bench (the `lna`, `taps` and `startup` benches
of the CI run of 6e43669, each block fed by its own source, biased as in the IP);
the rest is the mixer run's total less these three: the phase generator with its
switch drivers, and the sequencer (an estimate by difference, not a run of its own).

| block (mW) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| LNA (`lna`) | 3.91 | 1.90 | 3.18 | 4.48 | 6.94 |
| taps (`taps`) | 4.65 | 2.43 | 3.97 | 5.09 | 7.90 |
| bias (`startup`) | 0.21 | 0.11 | 0.19 | 0.23 | 0.35 |
| the rest: phase generator, drivers, sequencer (difference) | 3.60 | 2.83 | 2.82 | 4.50 | 4.56 |
| whole IP while mixing (`mixer`) | 12.37 | 7.28 | 10.16 | 14.31 | 19.75 |

### Against the input level (transistors)

The whole mixer at tt at four levels and at ss_hot at -25 dBm (`make levels`,
docs/runs/levels.md: LO 300 MHz, each tone alone at the level given, extracted core).
The binding rows hold at the interface's -30 dBm; off it the rejection does not: the
taps compress unequally, so the tap weights move with the level (design notes,
"Rejection against the input level"). A blocker at 3LO+IF of -20 dBm gets ~24 dB of
rejection.

| level, available (dBm) | -50 | -30 | -25 | -20 |
|---|---|---|---|---|
| HRR3, worst path, tt (dB) | 46.3 | 55.4 | **36.7** (ss_hot: **34.6**) | **23.8** |
| HRR7, worst path, tt (dB) | 48.3 | 48.9 | 50.6 (ss_hot: 46.3) | 54.4 |
| conversion gain, worst path, tt (dB) | 14.48 | 14.11 | 13.28 (ss_hot: 12.15) | 10.95 |

Each tap's gain change at LO+IF against -50 dBm (frontend bench, every corner; the
project row `tap_compression` asks +-0.1 dB at -30 dBm, unmet, pending): tap B, the
1.618 tap, -0.27 to -0.61 dB at -30 dBm (ss_cold worst) and -0.91 to -2.14 dB at
-25 dBm; taps A and C -0.15 to -0.42 dB and -0.49 to -1.39 dB; the LNA within +0.06
dB. In-band IIP3 (two tones, tt): -16.8 dBm at -34 dBm per tone and -16.9 dBm at -30
dBm, IM3 rising 2.9 dB per dB between them: a third-order figure.

![HRR and gain against the input level](plots/levels.png)

### Over the band (model)

The model at LO 170, 200, 250, 300 and 350 MHz at every corner, each point from its
own block runs (`make model-band`, docs/runs/model-band.md; the closed form on the same
block runs agrees within 0.2 dB at every point). Conversion gain is 12.98-15.13 dB
over the band. HRR7 is at least 41.4 dB. HRR3 holds 35 dB from 250 to 300 MHz at every
corner, and falls below it at the band's low end at the fast corners (32.2 dB at
ff_cold and 34.0 dB at ff_hot at 170 MHz, 34.3 dB at ff_cold at 200 MHz): the A/C load
compensation [R6] is set for the hold factor a at 300 MHz, and a grows with the slot at
lower LO. At 350 MHz the model gives 36.6-36.9 dB at the slow corners, with the phase
generator's even/odd width error at 1.75 GHz (pending `eo_width`), but on transistors
HRR3 falls below 35 dB at ss_cold and ss_hot, as it does at 170 MHz at ff_cold. The
model overstates HRR3 at the top of the band. The binding rows are at 300 MHz.

![HRR3 and HRR7 against LO](plots/model_band_hrr.png)
![Conversion gain against LO](plots/model_band_cg.png)

### Over mismatch

The mismatch bench draws 16 fixed samples at tt; each sample's block runs give the
closed form's HRR3 (the binding row) and the model's (`model_hrr3_db`). The mismatch
sweep (`make model-mismatch`, samples 1-24, docs/runs/model-mismatch.md) gives HRR3 from
35.79 dB (sample 21) to 45.6 dB, median 39.9 dB, on the model, within 0.25 dB of the
closed form on every sample. The transistor transient of the worst CI sample (sample 1,
`make mismatch-tran`, docs/runs/mismatch-tran.md) reads 38.12 dB at -30 dBm: 2.2 dB
above the small-signal figures, as the taps compress unequally at that level (design
notes, "The closed form is linear").

![HRR3 per mismatch sample](plots/mismatch_hrr3.png)

## Enable and power-down timing

From en rising (clk50 running, clk5 running, RF on): en is synchronised (two clk50
flops), the sequencer holds BIAS for four clk50 cycles (80 ns: bias start-up 36-72 ns
to 5%), ARM one cycle (the phase generator's ring released), then RUN: clk_en opens
the phase generator's gate through its own two-flop clk5 synchroniser, ready rises,
and the phases run within ~8 clk5 periods. The basebands are within 1 dB of their
final amplitude 166.2-213.6 ns after en (transistors, the `mixer` run's start). A clk5 that starts up to
2 us after en needs nothing from the host: the basebands settle 8.3 ns after clk5's
first edge at ff_hot (`late_clk5`). From en falling: one clk50 cycle with the phase
generator's gate closed (STOP), then OFF: bias, the LNA's supply header and every
sequencer flop but the en synchroniser off; the power-down current is reached within
~100 ns (`powerdown`: 6.16 uA at ff_hot with both clocks still running, 2.18 uA at
tt). rst_n low takes the sequencer to OFF at once.

The phases are not held while clk5 stops in RUN. At ff_hot every phase is high by the
end of a 5 us stop, which closes every switch and shorts the hold capacitors, so the
basebands are invalid during a stop and settle again after clk5 restarts.

![The five basebands through an enable](plots/enable_basebands.png)
![Switch gates over one LO period](plots/phases.png)

## What is an estimate, and what is not measured

- NF is an estimate: ngspice has no periodic noise analysis and its devices are
  silent in transient; the `noise` bench folds `.noise` densities through the paths'
  conversion gains (its header says what it leaves out).
- The closed form and the model are linear: they give the small-signal HRR. At
  -30 dBm the taps compress unequally and the transistor HRR3 at tt is ~10 dB above
  the small-signal figure, at -25 dBm ~10 dB below it (design notes, "The closed form
  is linear" and "Rejection against the input level"; docs/runs/levels.md).
- Not measured: the 5th and 9th harmonic responses (passed by design, left to the RF
  filter), out-of-band blocking, IIP2, the trims' range (every figure is at code
  1000), and LO above 350 or below 170 MHz. The model's agreement with a transistor
  transient over mismatch is measured for the worst sample only, outside CI (`make
  mismatch-tran`).

![The drawn core](npath_core_layout.png)
![The sequencer after the stock flow](../flow/seq/layout.png)
