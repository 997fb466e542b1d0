# Design notes

A short note for each design failure met, with its cause and fix, block by block.
Figures name the run that made them and whether they come from the model (closed
form), the schematic or an extracted layout.

## Whole circuit and simulation

- **Transient cost.** The first timing runs showed sg13_lv PSP devices at ~12 us of
  CPU per device evaluation in ngspice 45 (one thread): a 100-transistor chain took
  2.6 ms per Newton iteration. The switch core alone with ideal tap sources and
  phases (530 ns, `method=gear reltol=1e-4`, step at most 10 ps) took 403 s.
  Cause: the step limit of 10 ps forced 104,665 time points. Fix, used by every
  whole-circuit bench: `method=gear reltol=1e-3`, KLU, step limit 50 ps: 53,952
  points, 223 s, HRR3 39.09 dB against 39.23 dB and HRR7 48.54 against 47.65 dB
  (trapezoidal with the same limits: 183 s, 38.96 and 48.64 dB; schematic core,
  ideal sources; runs outside the project, not kept).

## npath_core

- **Hold order (R6), first core run.** The core with ideal, equal-impedance tap
  sources (weights 1:1.618:1, 400 ohm each, no compensation) gave HRR3 39.2 dB and
  HRR7 47.6 dB (schematic core, ideal sources), against the closed form's 39.2 and
  47.0 dB for the same a = 0.12: the charged (not sampled) hold capacitor weights
  tap C below tap A. Fix: the A/C load compensation of the taps (see taps).

## Closed form

- **Two real factors cannot null two complex residues.** The A/C load compensation
  has two real unknowns (k_a, k_c) and the HRR3 and HRR7 residues are two complex
  numbers. Least squares at the nominal network (a = 0.121) gives k_a = 0.912,
  k_c = 1.128, HRR3 58.9 dB and HRR7 52.6 dB (closed form, `python3 -m
  kabir.closedform`), not the > 60 dB a single null reaches; over +-25% of a and of
  the line capacitance both stay >= 48.6 dB. The factors are larger than the
  architecture's ~4% because the tap's output resistance scales with its load, so
  the effective weights move only about -2% and +3%. Kept: least squares; the test
  that asks for > 60 dB at nominal stays in as a listed miss.
