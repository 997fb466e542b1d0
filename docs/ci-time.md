# CI time

What one `.ci/run` costs, from a whole run in a clean clone of commit ea72d8c on this
8-core machine (2026-12-22, 03:36:12-04:16:31 UTC, a fresh Python virtual environment
without the project's packages first on PATH, HOME empty, TERM unset, CI=true, the
shared documents beside the clone, nothing else running): **40.3 minutes wall** (2419
s, exit 0; `npath_core` and `kabir_fold` SIGNOFF OPEN, every failure in
`signoff/pending`; 375 Python tests passed, 1 xfailed; 3 of 3 kabir_fold faults and the
drawn core's fault caught). That is within the 90-minute budget, 50 minutes to spare.
The set-up built from a Python without the project's packages: the install ran first
and every build step that runs the project's Python waited for it [R22].

| phase | from | to | minutes |
|---|---|---|---|
| set-up (`make -j4 setup`: the packages, then synthesis, drawn core, the two Verilator builds side by side) | 03:36:12 | 03:37:00 | 0.8 |
| `signoff run signoff/npath_core.toml` | 03:37:00 | 03:37:14 | 0.2 |
| `signoff run signoff/kabir_fold.toml`: rows | 03:37:15 | 04:14:50 | 37.6 |
| `signoff run signoff/kabir_fold.toml`: faults | 04:14:51 | 04:16:31 | 1.7 |
| Python tests (`pytest`, beside the signoff runs: `make -j2 check`) | 03:37:00 | ~03:41:53 | 4.9 |

The rows' runs (`python3 tools/ci_time.py build/signoff/kabir_fold` on that run; a
run's wall time is the span of its run folder's files; signoff ran eight at a time,
one ngspice thread each, so these are CPU-minutes within a few percent):

| bench | runs | minutes per run (least, most) | minutes, all runs | |
|---|---|---|---|---|
| mixer | 5 | 23.5, 37.6 | 154.3 | |
| mismatch | 16 | 1.6, 2.1 | 30.0 | |
| phasegen | 10 | 1.1, 2.3 | 16.3 | |
| iip3 | 1 | 15.4, 15.4 | 15.4 | |
| late_clk5 | 1 | 15.3, 15.3 | 15.3 | |
| model | 5 | 1.4, 2.0 | 8.7 | |
| powerdown | 2 | 3.5, 4.6 | 8.1 | |
| frontend | 5 | 1.1, 1.4 | 6.2 | |
| pause | 1 | 5.5, 5.5 | 5.5 | |
| noise | 5 | 0.6, 1.1 | 4.5 | |
| startup | 5 | 0.5, 0.7 | 2.8 | |
| flow | 1 | 1.0, 1.0 | 1.0 | |
| taps | 5 | 0.0, 0.0 | 0.1 | |
| logic | 1 | 0.1, 0.1 | 0.1 | |
| lna | 5 | 0.0, 0.0 | 0.1 | |
| all | 68 | | 268.5 | span 37.6 min |

What changed against the run of cf889c2 (73.8 minutes, 509.7 CPU-minutes; its table
below): the enable bench is gone (87.1 CPU-minutes there; the locked enable row reads
the mixer run's `settle_ns` [R24]); the frontend bench (6.2) and the iip3 bench at -34
dBm per tone (15.4) came in. Every bench that both runs have ran ~1.7x faster per run
on this day's machine, with the same decks and circuit (mixer 23.5-37.6 against
40.0-65.0 minutes, mismatch samples 1.6-2.1 against 2.8-3.5, phasegen 1.1-2.3 against
2.0-4.3): the machine, not the project, made that difference. At cf889c2's rate this
run's benches would take ~460 CPU-minutes, ~65-70 minutes wall (an estimate from the
two tables, not a run). The five mixers start first and set the span (37.6 minutes,
ss_cold's). After this run the frontend deck's solver moved from reltol 1e-4 to the
default 1e-3 (its operating point had needed ngspice's transient fallback; the figures
agree within 0.001 dB at every corner, `signoff sim` of the bench).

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
| ea72d8c | this machine, clean clone, fresh virtual environment | 40.3 | exit 0, both SIGNOFF OPEN | |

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
