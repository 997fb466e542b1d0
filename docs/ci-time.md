# CI time

What one `.ci/run` costs, from a whole run in a clean clone of commit 6e43669 on this
8-core machine (2026-12-22, 04:26:02-05:04:34 UTC, a fresh Python virtual environment
without the project's packages first on PATH, HOME empty, TERM unset, CI=true, the
shared documents beside the clone, nothing else running): **38.5 minutes wall** (2312
s, exit 0; `npath_core` and `kabir_fold` SIGNOFF OPEN, every failure in
`signoff/pending`; 375 Python tests passed, 1 xfailed; 3 of 3 kabir_fold faults and the
drawn core's fault caught; every row's figure equal to that of the run of ea72d8c but
the taps' compression at ss_cold, -0.6075 against -0.6076 dB, after the frontend deck's
solver change). That is within the 90-minute budget, 51 minutes to spare. The set-up
built from a Python without the project's packages: the install ran first and every
build step that runs the project's Python waited for it [R22].

| phase | from | to | minutes |
|---|---|---|---|
| set-up (`make -j4 setup`: the packages, then synthesis, drawn core, the two Verilator builds side by side) | 04:26:02 | 04:26:48 | 0.8 |
| `signoff run signoff/npath_core.toml` | 04:26:48 | 04:27:01 | 0.2 |
| `signoff run signoff/kabir_fold.toml`: rows | 04:27:03 | 05:02:21 | 35.3 |
| `signoff run signoff/kabir_fold.toml`: faults | 05:02:22 | 05:04:34 | 2.2 |
| Python tests (`pytest`, beside the signoff runs: `make -j2 check`) | 04:26:48 | ~04:31:30 | 4.7 |

The rows' runs (`python3 tools/ci_time.py build/signoff/kabir_fold` on that run; a
run's wall time is the span of its run folder's files; signoff ran eight at a time,
one ngspice thread each, so these are CPU-minutes within a few percent):

| bench | runs | minutes per run (least, most) | minutes, all runs | |
|---|---|---|---|---|
| mixer | 5 | 21.0, 35.3 | 140.7 | |
| mismatch | 16 | 1.3, 1.9 | 25.5 | |
| phasegen | 10 | 1.0, 2.2 | 15.8 | |
| late_clk5 | 1 | 14.3, 14.3 | 14.3 | |
| iip3 | 1 | 14.0, 14.0 | 14.0 | |
| model | 5 | 1.3, 2.0 | 8.8 | |
| powerdown | 2 | 3.4, 3.6 | 7.0 | |
| frontend | 5 | 1.0, 1.3 | 5.8 | |
| pause | 1 | 5.1, 5.1 | 5.1 | |
| noise | 5 | 0.6, 1.1 | 4.2 | |
| startup | 5 | 0.4, 0.4 | 2.1 | |
| flow | 1 | 0.9, 0.9 | 0.9 | |
| taps | 5 | 0.0, 0.0 | 0.1 | |
| logic | 1 | 0.1, 0.1 | 0.1 | |
| lna | 5 | 0.0, 0.0 | 0.1 | |
| all | 68 | | 244.6 | span 35.3 min |

The run of 9095189 after it (06:06:11-06:43:44 UTC, the same set-up; its only code
change against 6e43669 is kabir.blocks.tran_figures, which CI does not run) took 37.6
minutes wall, exit 0, both SIGNOFF OPEN, 376 Python tests passed and 1 xfailed, every
row's figure equal to this run's. The run of ea72d8c an hour earlier (40.3 minutes wall, rows 37.6, faults 1.7, tests
4.9; 268.5 CPU-minutes: mixer 23.5-37.6 minutes a run, mismatch 1.6-2.1, iip3 15.4,
frontend 6.2) differs from this one only in the frontend deck's solver and in
documents.

What changed against the run of cf889c2 (73.8 minutes, 509.7 CPU-minutes; its table
below): the enable bench is gone (87.1 CPU-minutes there; the locked enable row reads
the mixer run's `settle_ns` [R24]); the frontend bench (5.8) and the iip3 bench at -34
dBm per tone (14.0) came in. Every bench that both runs have ran ~1.8x faster per run
on this day's machine, with the same decks and circuit (mixer 21.0-35.3 against
40.0-65.0 minutes, mismatch samples 1.3-1.9 against 2.8-3.5, phasegen 1.0-2.2 against
2.0-4.3): the machine, not the project, made that difference. At cf889c2's rate this
run's benches would take ~440 CPU-minutes, ~65-70 minutes wall (an estimate from the
two tables, not a run). The five mixers start first and set the span (35.3 minutes,
ss_cold's). Between the two runs of the day the frontend deck's solver moved from
reltol 1e-4 to the default 1e-3 (its operating point had needed ngspice's transient
fallback at every corner; with 1e-3 it converges).

Taken out of CI for the budget: powerdown at the three corners other than ff_hot and
tt (stretch row), the per-sample transient of the mismatch bench (`make
mismatch-tran`, ~19 CPU-min a sample at cf889c2's rate), `make levels` (the whole mixer
at four levels and at ss_hot, the frontend bench, the iip3 bench at two levels).

Not reached: the specification's 30-minute aim on a slower day's machine. The cost is
the sg13_lv PSP model, ~12 us of CPU per device evaluation over ~800 devices, at a time
step of ~10 ps through every 40 ps clock edge (design notes, "Transient cost"), in
whole-circuit transients at five corners. Levers in use: one start for the three tones
in `mixer`, which also gives the enable row; reltol 1e-3, KLU and a 50 ps step limit in
the whole-circuit benches; the drawn core's fingers merged (478 MOS instances to 101);
the mismatch bench's edge runs of one measured period; the set-up's builds side by
side. Tried and not kept: co-simulating the sequencer's gate netlist through d_cosim
(R13; each time point cost 39% less, but any XSPICE instance raised the time points by
~60%).

Earlier runs:

| commit | where | wall (min) | end | what changed after it |
|---|---|---|---|---|
| a513133 | this machine | 82.4 | exit 0 | documents, one shared window search; then the model, logic, flow and noise benches, two faults |
| the landing after a513133 (its benches) | CI platform | 76.3 | passed | |
| 4ab1714 | this machine, clean clone | 98.6 | exit 0, both SIGNOFF OPEN | tap-C fault on `model_hrr3_tt` (its five-corner row took 9.6 min of faults), tests beside signoff |
| 4a28bd6 | CI platform | 79.3 | exit 2: kabir_fold SIGNOFF FAIL, the flow rows without a figure | flow/run.py's make without the parent's `-j2` (design notes, "Sequencer flow") |
| 4a28bd6 | this machine, clean clone | stopped at 53 min | the same flow failure, seen in its run folder | as above |
| bf34ea5 | this machine, clean clone | 76.5 | exit 0, both SIGNOFF OPEN (rows 71.6, faults 3.5 min) | documents and a Makefile comment |
| cf889c2 | this machine, clean clone | 73.8 | exit 0, both SIGNOFF OPEN | the enable row from the mixer run, the frontend bench, iip3 at -34 dBm in CI, the set-up's Python first |
| ea72d8c | this machine, clean clone, fresh virtual environment | 40.3 | exit 0, both SIGNOFF OPEN | the frontend deck at reltol 1e-3, documents |
| 6e43669 | this machine, clean clone, fresh virtual environment | 38.5 | exit 0, both SIGNOFF OPEN | kabir.blocks.tran_figures without the enable time (not run by CI), documents |
| 9095189 | this machine, clean clone, fresh virtual environment | 37.6 (2253 s) | exit 0, both SIGNOFF OPEN; 376 tests passed, 1 xfailed | documents |

The run of 4ab1714 ran beside four transients of the front end for its first ~15
minutes; the runs of bf34ea5 and cf889c2 ran alone, and their runs took less time (mixer
40-65 and 41-68 against 49-80 minutes, mismatch samples 2.7-3.6 against 3.6-4.9).

The bench table of the run of cf889c2 (2026-12-21, 20:42:37-21:56:27 UTC, an 8-core machine
of this kind on the day before):

| bench | runs | minutes per run (least, most) | minutes, all runs | |
|---|---|---|---|---|
| mixer | 5 | 40.0, 65.0 | 261.2 | |
| enable | 5 | 14.5, 21.3 | 87.1 | |
| mismatch | 16 | 2.8, 3.5 | 49.4 | |
| phasegen | 10 | 2.0, 4.3 | 30.5 | |
| late_clk5 | 1 | 25.3, 25.3 | 25.3 | |
| model | 5 | 2.7, 3.9 | 17.1 | |
| powerdown | 2 | 6.8, 7.1 | 14.0 | |
| pause | 1 | 9.7, 9.7 | 9.7 | |
| noise | 5 | 1.1, 2.0 | 8.0 | |
| startup | 5 | 0.9, 1.0 | 4.9 | |
| flow | 1 | 1.8, 1.8 | 1.8 | |
| logic | 1 | 0.3, 0.3 | 0.3 | |
| taps | 5 | 0.0, 0.1 | 0.2 | |
| lna | 5 | 0.0, 0.0 | 0.2 | |
| all | 67 | | 509.7 | span 69.4 min |
