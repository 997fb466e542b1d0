# CI time

What one `.ci/run` costs, from a whole run in a clean clone of commit a513133 on this
8-core machine (2026-12-21, 08:58-10:21 UTC): **82.4 minutes wall** (4941 s, from
start to exit; set-up, pytest and `signoff run signoff/npath_core.toml` ~4.6 min,
`signoff run signoff/kabir_fold.toml` 77.6 min from its first run's start to its last
run's end, its faults ~0.2 min). That is within the 90-minute budget and CI's
120-minute limit. The table below is `python3 tools/ci_time.py
build/signoff/kabir_fold` on that run (a run's wall time is the span of its run
folder's files; signoff ran eight at a time, one ngspice thread each, so these are
CPU-minutes within a few percent). During the run's first ~14 minutes the machine
also ran two whole-circuit mixer transients (ff_cold and ff_hot, the last two
corners of the LNA header's check); the figures are upper ones.

| bench | runs | minutes per run (least, most) | minutes, all runs | |
|---|---|---|---|---|
| mixer | 5 | 43.7, 72.0 | 289.9 | |
| enable | 5 | 15.2, 22.8 | 93.1 | |
| mismatch | 16 | 3.4, 4.5 | 59.5 | |
| phasegen | 10 | 2.4, 5.1 | 38.4 | |
| powerdown | 5 | 6.9, 7.9 | 36.3 | |
| iip3 | 1 | 31.2, 31.2 | 31.2 | |
| late_clk5 | 1 | 28.7, 28.7 | 28.7 | |
| pause | 1 | 12.2, 12.2 | 12.2 | |
| startup | 5 | 0.8, 1.1 | 5.0 | |
| noise | 5 | 0.2, 0.3 | 1.4 | |
| taps | 5 | 0.0, 0.1 | 0.3 | |
| lna | 5 | 0.0, 0.0 | 0.2 | |
| all | 64 | | 595.9 | span 77.6 min |

The drawn core's configuration (`signoff/npath_core.toml`): 5 runs of its bench,
0.3-0.4 min each, and DRC, LVS and extraction in ~0.5 min.

Where the time goes: the five mixer runs (44-72 min each) are ~49% of the ~596
CPU-minutes, and the fast corners take ~55% more time points than the slow ones
(design notes, "CI over its 90-minute budget"), so the mixer at ff_cold (72 min,
started first) sets the floor of the whole run. signoff starts runs in the order of
the rows (the locked rows first): the 16 mismatch samples and the enables ran beside
the mixers, and late_clk5 and iip3 (29-31 min) started ~48 minutes in and ended with
the mixer at ff_cold. ~596 CPU-minutes over 8 cores is ~75 minutes at best.

Cut since the CI run of 828f54d (98.6 minutes wall; its landing run 100.8), each
measured (design notes, "CI over its 90-minute budget"):
- enable: run to 360 ns, not 480 (its envelope is flat from ~250 ns), with the
  trapezoidal method: 15-23 against 24-36 min a run;
- noise: the operating point at ss_cold converges (1 Gohm from each baseband pin),
  0.3 min against 14.2;
- mismatch: the edge runs measure one LO period after one to settle, with KLU:
  3.4-4.5 min a sample under this load (3.1-4.9 before, under a lighter one; 0.72x
  the CPU of the edge run at equal load);
- late_clk5: ends 200 ns after clk5 starts, not 285 ns (28.7 min here, 24.3 in a
  run beside fewer others).
Kept on gear with the 50 ps step limit: mixer and iip3 (the HRR and IM3 figures;
trap moved HRR3 by ~0.9 dB at ss_hot), late_clk5 (trap stopped at its start) and
powerdown (trap read 14% higher at tt and took as long).

Not reached: the specification's 30-minute aim. The cost is the sg13_lv PSP model,
~12 us of CPU per device evaluation over ~800 devices, at a time step of ~10 ps
through every 40 ps clock edge (design notes, "Transient cost"), in whole-circuit
transients at five corners. Tried and not kept: co-simulating the sequencer's gate
netlist through d_cosim (R13): each time point cost 39% less, but any XSPICE
instance raised the time points by ~60%, so 120 ns of enable took 218.6 s against
220.0 s with the cells' transistors (design notes). Levers in use: one start for the
three tones in `mixer`; reltol 1e-3, KLU and a 50 ps step limit in the whole-circuit
benches; `iip3` at typical only (its locked row); the drawn core's fingers merged
(478 MOS instances to 101: 4.8-5.4x faster than the separate fingers, within ~7% of
the schematic core); the per-sample transient of the mismatch bench outside CI
(`make mismatch-tran`, 14-19 CPU-min a sample). Next lever, not taken: fewer
whole-circuit corners for stretch rows (powerdown at every corner, 36 CPU-min).
