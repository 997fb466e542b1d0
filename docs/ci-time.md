# CI time

What one `.ci/run` costs, from a whole run in a clean clone of commit 4ab1714 on this
8-core machine (2026-12-21, 14:39-16:18 UTC): **98.6 minutes wall** (5916 s, exit 0,
both configurations SIGNOFF OPEN). That is over the 90-minute budget and within CI's
120-minute limit. During its first ~15 minutes the machine also ran four transients
of the front end (~3 CPU-min each, docs/runs/model-agreement.md, attempt 3), so the
figures are upper ones.

| phase | from | to | minutes |
|---|---|---|---|
| set-up (`make -j4 setup`: synthesis, drawn core, the two Verilator builds side by side) | 14:39:44 | 14:40:51 | 1.1 |
| Python tests (`pytest`, 335 tests) | 14:40:51 | 14:44:38 | 3.8 |
| `signoff run signoff/npath_core.toml` | 14:44:41 | 14:45:13 | 0.5 |
| `signoff run signoff/kabir_fold.toml`: rows | 14:45:17 | 16:08:47 | 83.5 |
| `signoff run signoff/kabir_fold.toml`: faults | 16:08:51 | 16:18:20 | 9.6 |

The rows' runs (`python3 tools/ci_time.py build/signoff/kabir_fold` on that run; a
run's wall time is the span of its run folder's files; signoff ran eight at a time,
one ngspice thread each, so these are CPU-minutes within a few percent):

| bench | runs | minutes per run (least, most) | minutes, all runs | |
|---|---|---|---|---|
| mixer | 5 | 49.1, 80.0 | 322.2 | |
| enable | 5 | 17.0, 26.4 | 105.9 | |
| mismatch | 16 | 3.6, 4.9 | 66.7 | |
| phasegen | 10 | 2.4, 5.2 | 36.9 | |
| late_clk5 | 1 | 28.5, 28.5 | 28.5 | |
| model | 5 | 3.1, 4.4 | 18.8 | |
| powerdown | 2 | 7.8, 9.1 | 17.0 | |
| pause | 1 | 13.0, 13.0 | 13.0 | |
| noise | 5 | 1.2, 2.4 | 9.4 | |
| startup | 5 | 1.1, 1.2 | 5.8 | |
| flow | 1 | 2.5, 2.5 | 2.5 | |
| logic | 1 | 0.3, 0.3 | 0.3 | |
| taps | 5 | 0.0, 0.1 | 0.3 | |
| lna | 5 | 0.0, 0.0 | 0.1 | |
| all | 67 | | 627.4 | span 83.5 min |

Where the time goes: signoff starts runs in the order of the rows, the locked rows
first, so the five mixers (49-80 min) start at once and late_clk5, the first project
row, started 52 minutes in (after the enables, the 16 mismatch samples, powerdown,
startup, logic, flow and noise) and ended the rows at 83.5 minutes. The faults ran
after the rows: signoff reruns a fault's row at each of its corners, two runs at a
time, and the tap-C fault's row (`model_hrr3`, five corners, ~3.5 min a run) took
9.6 minutes.

Changed after that run, to bring the whole within the budget (each from the run's own
spans; the whole is not re-measured):
- the tap-C fault aims at `model_hrr3_tt`, the model's HRR3 at typical alone (the row
  `model_hrr3` still holds every corner): its fault run took 2.95 minutes
  (`signoff run ... --only faults` in the same clone, 16:19:23-16:22:20, beside two
  other transients), the logic fault's 1.3 minutes beside it: faults ~3 minutes, not
  9.6;
- the Python tests run beside the signoff runs (`make -j2 check` in `.ci/run`): -3.8
  minutes.

Expected: 1.1 + 0.5 + 83.5 + ~3 = **~88 minutes** wall, within 90 with little margin.

A second whole run, of 906f61a in a clean clone, started at 16:33:09 and had not ended
when this was written (17:10): the set-up and the Python tests beside the drawn core's
run (336 passed, 1 xfailed), `signoff/npath_core.toml` SIGNOFF OPEN (`hold_a`), and
`signoff/kabir_fold.toml`'s rows from 16:34:29, 1.3 minutes after the start against 5.5
in the run of 4ab1714; at 17:09, 35 minutes into the rows, its mixers, 16 mismatch
samples (worst HRR3 35.93 dB closed form, 35.90 dB model, as before) and enables
were where the earlier run's were at the same point. Its end, verdict and whole time
are not known here.
The CI platform's run of the last landing took 76.3 minutes where this machine's run
of a513133 took 82.4.

Taken out of CI for the budget: the `iip3` bench (31 CPU-min at tt; stretch row, unmet
at -16.3 dBm; `make iip3`; pending `iip3_outside_ci`), powerdown at the three
corners other than ff_hot and tt (stretch row, 7-9 CPU-min a run), the per-sample
transient of the mismatch bench (`make mismatch-tran`, ~19 CPU-min a sample). Added
by the model and logic work: the model bench (18.8 CPU-min), its block runs' model in
each mismatch sample (~5 s), the logic (0.3) and flow (2.5) benches, the folded noise
estimate (9.4 against 1.4 CPU-min), and the faults' 3 minutes.

Not reached: the specification's 30-minute aim. The cost is the sg13_lv PSP model,
~12 us of CPU per device evaluation over ~800 devices, at a time step of ~10 ps
through every 40 ps clock edge (design notes, "Transient cost"), in whole-circuit
transients at five corners. Levers in use: one start for the three tones in `mixer`;
reltol 1e-3, KLU and a 50 ps step limit in the whole-circuit benches; trap in
`enable`; the drawn core's fingers merged (478 MOS instances to 101); the mismatch
bench's edge runs of one measured period; the set-up's builds side by side. Tried and
not kept: co-simulating the sequencer's gate netlist through d_cosim (R13; each time
point cost 39% less, but any XSPICE instance raised the time points by ~60%).
