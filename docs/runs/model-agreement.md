# The model against a transistor transient on the worst mismatch sample

The goal `model_hrr3_agreement_db`: abs(model HRR3 - transistor HRR3) <= 2 dB on the
worst mismatch sample at tt. The worst sample of the CI mismatch bench is sample 1
(closed form 35.93 dB). Every run below is of that sample (`.option seed=1`, the
kit's mismatch sections) at tt, LO 300 MHz, IF 15 MHz, on the cells netlist of a
`signoff sim signoff/kabir_fold.toml mismatch --corner tt --samples 2` run of commit
4ab1714's cells (unchanged since a513133; npath_core its merged extraction), with the
block runs of `build/mismatch-tran/tt_seed1` (2026-12-21).

| attempt | model's per-tone gains | transistor transient | model HRR3 (dB) | transistor HRR3 (dB) | abs difference (dB) | record |
|---|---|---|---|---|---|---|
| 1 | small-signal (blk_taps' .ac), as the model is built | EMF 20 mV (-30 dBm available, the interface) | 35.90 | 38.12 | **2.22** | docs/runs/mismatch-tran.md |
| 2 | small-signal, as built | EMF 2 mV (the taps' linear regime) | 35.90 | 35.24 | 0.66 | docs/runs/mismatch-tran-2mv.md |
| 3 | large-signal: each line's open voltage from a transient of the front end at EMF 20 mV, one tone at a time (LO+IF, 3LO+IF) | EMF 20 mV | 36.79 | 38.12 | 1.33 | below; not landed |

Attempt 1 misses the goal at the interface's level; attempt 2 shows the model's
network agrees with the transistors where the taps are linear; attempt 3 shows that
what the model lacks at -30 dBm is the taps' unequal compression.

## Attempt 3

A development deck in the run folder (`build/agree/blk_ls.sp`, not part of the
project): `benches/blk_enable.sp` with bias_en high from the operating point, the RF
tone at LO+IF or 3LO+IF from t = 0, 150 ns, gear, reltol 1e-4, 20 ps step cap; the
six tap lines' phasors over the whole RF periods of the last 50 ns. Run at EMF 20 mV
and 2 mV; at 2 mV the lines agree with blk_taps' .ac within 0.005 dB at LO+IF and
0.044 dB (common to every line) at 3LO+IF. The ratio 20 mV / 2 mV per line (the
compression):

| tone | ap, an (dB) | bp, bn (dB) | cp, cn (dB) | phase (deg) |
|---|---|---|---|---|
| LO+IF | -0.168, -0.169 | -0.297, -0.299 | -0.214, -0.216 | +0.2 to +0.27 |
| 3LO+IF | -0.049, -0.050 | -0.106, -0.108 | -0.070, -0.071 | +0.03 to +0.12 |

Tap B, the strongest, compresses most: the weights move from the small-signal
1 : 1.618 : 1 balance. The open lines' voltages scaled by these ratios (the Norton
currents Y v_oc with them) give the closed form 36.82 dB and the model 36.79 dB (cg
14.13 dB), 1.33 dB from the transient's 38.12.

Not landed: measured with the lines open (no switch load) it is an estimate of the
compression under the switched load, and it costs one transient block run per tone
(~3 CPU-min here, ~1 with a 100 ps step), in every sample of the mismatch bench and at
every corner of the model bench: 30-50 CPU-minutes that CI's 90-minute budget does not
hold (docs/ci-time.md). The goal stays open in `signoff/pending`, with attempt 3 its
best figure.
