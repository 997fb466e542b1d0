# CI time

What one `.ci/run` costs, from a whole run in a clean clone of commit 828f54d on this
8-core machine (2026-12-21, 02:57-04:36 UTC): **98.6 minutes wall** (5915 s, from
start to exit; set-up and pytest ~3 min, `signoff run signoff/npath_core.toml` ~1 min,
`signoff run signoff/kabir_fold.toml` 95.2 min from its first run's start to its last
run's end, faults ~0.2 min). That is over the 90-minute budget and under CI's
120-minute limit. The table below is `python3 tools/ci_time.py
build/signoff/kabir_fold` on that run (a run's wall time is the span of its run
folder's files; signoff ran eight at a time, one ngspice thread each, so these are
CPU-minutes within a few percent). During the run the machine also ran, for its
first 17 minutes, two ngspice transients of the perturbation cross-checks, and from
04:01 to 04:31 one trial run of the late_clk5 bench; the figures are upper ones.

| bench | runs | minutes per run (least, most) | minutes, all runs | |
|---|---|---|---|---|
| mixer | 5 | 40.9, 62.4 | 258.7 | |
| enable | 5 | 24.0, 36.3 | 151.6 | |
| mismatch | 16 | 3.1, 4.9 | 66.0 | |
| late_clk5 | 1 | 33.8, 33.8 | 33.8 | |
| powerdown | 5 | 5.8, 7.1 | 32.2 | |
| phasegen | 10 | 1.9, 4.2 | 30.2 | |
| iip3 | 1 | 25.5, 25.5 | 25.5 | |
| noise | 5 | 0.2, 14.2 | 15.2 | |
| pause | 1 | 10.4, 10.4 | 10.4 | |
| startup | 5 | 0.7, 0.8 | 3.7 | |
| taps | 5 | 0.0, 0.0 | 0.2 | |
| lna | 5 | 0.0, 0.0 | 0.1 | |
| all | 64 | | 627.6 | span 95.2 min |

Where the time goes: the five mixer runs (41-62 min each) and enable runs (24-36 min)
are ~65% of the ~630 CPU-minutes; signoff starts runs in the order of the rows (the
locked rows first), so the 16 mismatch samples (3-5 min each) ran beside the mixers,
the enables started 21 minutes in, and late_clk5 (34 min) started 61 minutes in and
set the end. ~630 CPU-minutes over 8 cores is ~79 minutes at best.

Changed after that run, for the landing (be1a30b): the late_clk5 bench starts its RF
tone 300 ns before clk5 and takes a 1 ns step limit (30.0 min for the trial run at
ff_hot beside the CI run, against 33.8 in it; settle 8.2 ns, phase error 0.09 deg,
both rows met), and its rows and the pause row stand first among the project's rows,
so that they start right after the locked rows' runs (~50 minutes in, not 61). The
expected whole run is ~85-90 minutes; not measured yet.

Not reached: the specification's 30-minute aim. The cost is the sg13_lv PSP model,
~12 us of CPU per device evaluation over ~800 devices, at a time step of ~10 ps
through every 40 ps clock edge (design notes, "Transient cost"), in whole-circuit
transients at five corners. Tried and not kept: co-simulating the sequencer's gate
netlist through d_cosim (R13): each time point cost 39% less, but any XSPICE
instance raised the time points by ~60%, so 120 ns of enable took 218.6 s against
220.0 s with the cells' transistors (design notes). Levers in use: one start for the
three tones in `mixer`; gear, reltol 1e-3, KLU and a 50 ps step limit in the
whole-circuit benches; `iip3` at typical only (its locked row); the drawn core's
fingers merged (478 MOS instances to 101: 4.8-5.4x faster than the separate fingers,
within ~7% of the schematic core). Next levers, not taken: the mismatch bench's edge
runs (55-70% of a sample), fewer whole-circuit corners for stretch rows
(powerdown at every corner, 32 CPU-min).
