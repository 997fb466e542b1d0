# CI time

What one `signoff run signoff/kabir_fold.toml` costs, bench by bench, on the
8-core machine of this project (one ngspice thread a run; signoff runs as many runs
at once as there are cores). "Alone" is a single `signoff sim` run at tt; "in the
run" is the same bench inside the whole `signoff run` of 2026-12-20, where 9 to 12
ngspice processes shared the 8 cores (the run also had other work beside it), so
those are upper figures.

| bench | what it simulates | runs (corners) | minutes alone (tt) | minutes in the run (tt, ss_cold, ss_hot) | CPU minutes |
|---|---|---|---|---|---|
| mixer | whole circuit with sequencer, 700 ns: start + three tones | 5 | > 40 (a first run stopped at its 40-minute time-out) | 73, 58, 54 (ff_cold 87, ff_hot 75) | ~280 |
| enable | whole circuit with sequencer, 480 ns | 5 | 29.9 | 48, 40, 38 (ff_cold 50, ff_hot 43) | ~200 |
| iip3 | whole circuit with sequencer, 415 ns, two tones | 1 (tt) | not timed alone (~26 scaled from enable) | 32 | ~40 |
| powerdown | whole circuit with sequencer, 295 ns, en low, clocks running | 5 | 7.8 | 9, 9, - | ~45 |
| startup | bias, LNA, taps: 20 us supply ramp and a power-down release | 5 | ~0.9 | 1, 1, 1 | ~5 |
| taps, lna | .op and .ac of bias, LNA, taps, core | 5 each | < 0.2 | < 1 | ~2 |
| noise | .op and five single-point .noise analyses | 5 | 0.3 | < 1 | ~2 |

Whole run (`.ci/run` in a clean clone of commit bb64f2d, the machine shared with other work): 91 minutes wall clock, 495 CPU minutes. About 495 CPU minutes over 8 cores is ~62 minutes at best;
the longest single runs (the five mixers, ~45-75 minutes each) set the floor. This is
over the 60-minute target of the architecture and under CI's 120-minute limit.

The cost is the sg13_lv PSP model: ~12 us of CPU per device evaluation, ~800
devices in the whole circuit, a time step of ~10 ps through every 40 ps clock edge
(design notes, "Transient cost"). Levers of the design review (R5) in use: one start
for all three tones in `mixer` (one transient of 700 ns, not three); the whole-circuit
benches at gear, reltol 1e-3, KLU and a 50 ps step limit (half the time of reltol
1e-4 and 10 ps, HRR within ~1 dB on the switch core); `iip3` at typical only (a
stretch row). Not yet needed, for the mismatch work: the per-sample transient
without the sequencer (R5).
