# CI time

What one `.ci/run` costs, from a whole run in a clean clone of commit cf889c2 on this
8-core machine (2026-12-21, 20:42:37-21:56:27 UTC, HOME empty, TERM unset, nothing
else running): **73.8 minutes wall** (4430 s, exit 0; `npath_core` and `kabir_fold`
SIGNOFF OPEN, every failure in `signoff/pending`; 337 Python tests passed, 1 xfailed;
3 of 3 kabir_fold faults and the drawn core's fault caught; every row's figure equal to
that of the run of bf34ea5). That is within the 90-minute budget, 16 minutes to spare.

| phase | from | to | minutes |
|---|---|---|---|
| set-up (`make -j4 setup`: synthesis, drawn core, the two Verilator builds side by side) | 20:42:37 | 20:43:25 | 0.8 |
| `signoff run signoff/npath_core.toml` | 20:43:25 | 20:43:43 | 0.3 |
| `signoff run signoff/kabir_fold.toml`: rows | 20:43:47 | 21:53:09 | 69.4 |
| `signoff run signoff/kabir_fold.toml`: faults | 21:53:10 | 21:56:27 | 3.3 |
| Python tests (`pytest`, beside the signoff runs: `make -j2 check`) | 20:43:25 | ~20:47:10 | 3.8 |

The rows' runs (`python3 tools/ci_time.py build/signoff/kabir_fold` on that run; a
run's wall time is the span of its run folder's files; signoff ran eight at a time,
one ngspice thread each, so these are CPU-minutes within a few percent):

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

Where the time goes: signoff starts runs in the order of the rows, the locked rows
first, so the five mixers (40-65 min) start at once; late_clk5, the first project
row, started at 21:27:51, 44 minutes into the rows (after the enables, the 16
mismatch samples, powerdown, startup, logic, flow and noise), and ended the rows at
69.4 minutes. The faults ran after the rows, signoff rerunning each fault's row at
its corners: the tap-C fault's row `model_hrr3_tt` (one corner), the logic fault's
`logic_bench` and the tap-B fault's `tap_ratio_ba` (five taps runs), 3.3 minutes.

Earlier runs:

| commit | where | wall (min) | end | what changed after it |
|---|---|---|---|---|
| a513133 | this machine | 82.4 | exit 0 | documents, one shared window search; then the model, logic, flow and noise benches, two faults |
| the landing after a513133 (its benches) | CI platform | 76.3 | passed | |
| 4ab1714 | this machine, clean clone | 98.6 | exit 0, both SIGNOFF OPEN | tap-C fault on `model_hrr3_tt` (its five-corner row took 9.6 min of faults), tests beside signoff |
| 4a28bd6 | CI platform | 79.3 | exit 2: kabir_fold SIGNOFF FAIL, the flow rows without a figure | flow/run.py's make without the parent's `-j2` (design notes, "Sequencer flow") |
| 4a28bd6 | this machine, clean clone | stopped at 53 min | the same flow failure, seen in its run folder | as above |
| bf34ea5 | this machine, clean clone | 76.5 | exit 0, both SIGNOFF OPEN (rows 71.6, faults 3.5 min) | documents and a Makefile comment |
| cf889c2 | this machine, clean clone | 73.8 | exit 0, both SIGNOFF OPEN | |

The run of 4ab1714 ran beside four transients of the front end for its first ~15
minutes; the runs of bf34ea5 and cf889c2 ran alone, and their runs took less time (mixer
40-65 and 41-68 against 49-80 minutes, mismatch samples 2.7-3.6 against 3.6-4.9).

Taken out of CI for the budget: the `iip3` bench (31 CPU-min at tt; stretch row, unmet
at -16.3 dBm; `make iip3`; pending `iip3_outside_ci`), powerdown at the three
corners other than ff_hot and tt (stretch row, 7-9 CPU-min a run), the per-sample
transient of the mismatch bench (`make mismatch-tran`, ~19 CPU-min a sample). Added
by the model and logic work: the model bench (17.6 CPU-min), its block runs' model in
each mismatch sample (~5 s), the logic (0.3) and flow (1.8) benches, the folded noise
estimate (8.0 against 1.4 CPU-min), and the faults' 3.3 minutes.

Not reached: the specification's 30-minute aim. The cost is the sg13_lv PSP model,
~12 us of CPU per device evaluation over ~800 devices, at a time step of ~10 ps
through every 40 ps clock edge (design notes, "Transient cost"), in whole-circuit
transients at five corners. Levers in use: one start for the three tones in `mixer`;
reltol 1e-3, KLU and a 50 ps step limit in the whole-circuit benches; trap in
`enable`; the drawn core's fingers merged (478 MOS instances to 101); the mismatch
bench's edge runs of one measured period; the set-up's builds side by side. Tried and
not kept: co-simulating the sequencer's gate netlist through d_cosim (R13; each time
point cost 39% less, but any XSPICE instance raised the time points by ~60%).
