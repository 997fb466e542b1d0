# In-band IIP3: attempts [R16]

The stretch row `iip3` (min -10 dBm, tt only) reads -16.3 dBm (whole circuit, CI run of
a513133, extracted core). The worst corner's gain margin is the bound of every trade:
conversion gain 12.59 dB at ss_cold against min 10 (worst path, extracted core).

Each attempt is a copy of the cells under `build/nf/iip3/<step>/` (cells/ unchanged),
run by `signoff sim build/dev/nf_iip3.toml <bench> --corner <c> -D step=<step>`
(run folders `build/signoff/nf-<step>.sim.<bench>/`). Leaves schematic; npath_core is
its merged extraction wherever it is instantiated (the configuration's `extracted`
key). Nothing here is landed.

## The block-level proxy

`build/nf/iip3/fe2tone.sp` (a development deck and post script in the run folder, not part of the project: the iip3 bench is the measurement): bias, LNA, taps and the core with every switch off (the
tap lines see their off-switch load), the iip3 bench's two tones (LO+15 MHz and
LO+22.5 MHz at LO 300 MHz, -25 dBm each from 50 ohm through 100 pF), 234 ns of
transient (gear, reltol 1e-4, 10 ps step); one 133.3 ns period of the 7.5 MHz spacing
from 100 ns is read at 307.5, 315, 322.5 and 330 MHz at lp - ln and at each tap's
differential output; IIP3 = -25 dBm + (P(315 MHz) - P(IM3, the larger))/2, gain from
the EMF at 315 MHz. ~3 CPU-min a run, against ~30 for the iip3 bench. At tt on the
committed cells it gives tap B -15.9 dBm against the iip3 bench's -16.3: tap B's
output is the proxy of the worst path.

## Steps (tt; fe2tone figures; taps bench for the ratios and small-signal gains)

| step | what changed | IIP3 lp-ln / A / B / C (dBm) | gain EMF -> lp-ln / tap B (dB, at -25 dBm) | taps bench: gain A / B / C (dB), B/A, C/A err (%) | cg, ss_cold (closed form, dB) | result |
|---|---|---|---|---|---|---|
| s0 | committed cells | -5.60 / -12.99 / -15.90 / -14.20 | 14.23 / 18.96 | 2.79 / 7.80 / 4.61; -0.15, -0.37 | 13.34 (noise bench) | reference |
| s1 | LNA loads x0.8 (RCG 650 -> 520 ohm, RCS 950 -> 760 ohm) | -4.97 / -12.40 / -15.34 / -13.61 | 13.48 / 18.65 | (taps unchanged); LNA bench: gain 19.57 -> 19.02 dB, EMF gain 14.18 -> 13.49 dB, rin 56.2 -> 54.8 ohm | ~ -0.7 dB (LNA EMF gain) | +0.56 dB for ~0.7 dB of gain: the loads are ~half the LNA's output impedance (its r_o, the bleeders and the taps' input capacitance are the rest), so the gain falls slowly |
| s2 | every pair device degenerated, gm R = 0.2 per unit (rppd w 10 um in each source, R = (0.2 / 0.65 mS) / units) | -3.79 / -12.21 / -14.73 / -13.19 | 14.28 / 18.41 | 1.30 / 6.31 / 3.11; -0.07, -0.37 | ~ -1.5 dB (taps) | +1.17 dB for 1.5 dB of small-signal gain; ratios kept (gm R equal in every unit) |
| s3 | vbp 0.14 -> ~0.19 V (RVB 1.08 -> 1.45 kohm): 50 mV more VSD for the pairs | -5.78 / -12.81 / -15.96 / -14.09 | 14.24 / 19.04 | - | - | no change: the pairs' output headroom is not the limit |
| s4 | coupling capacitors x0.4 (cu 0.1825 -> 0.073 pF per unit; taurb 7.2 -> 6.26 ns, so RB (CC + Cin) stays ~8 ns) | -5.51 / -12.99 / -15.95 / -14.21 | 15.44 / 19.02 | 1.58 / 6.60 / 3.40; -0.02, -0.35 | 13.67 (noise bench; NF 7.52 -> 7.35 dB) | no IIP3 change: the taps' divider falls 1.2 dB, but the LNA, no longer loaded by the taps' series capacitance, gains 1.2 dB; the tap gates swing as before. It frees 0.33 dB of gain at ss_cold and 0.17 dB of NF |
| s5 | s4, and every pair device degenerated with gm R = 0.3 per unit (as s2) | -3.62 / -11.96 / -14.34 / -12.85 | 15.51 / 18.25 | -0.41 / 4.63 / 1.41; +0.26, -0.29 | 11.85 (NF 7.63 dB) | +1.56 dB on tap B for 1.49 dB of gain at ss_cold: predicted cg 12.59 - 1.49 = 11.10 dB extracted |
| s6 | s4, degeneration gm R = 0.45 per unit | -3.10 / -11.35 / -13.50 / -12.12 | 15.54 / 17.83 | -1.26 / 3.79 / 0.56; +0.38, -0.26 | 11.06 (NF 7.77 dB) | +2.40 dB on tap B for 2.28 dB at ss_cold: predicted cg 10.31 dB extracted, 0.31 dB of margin |

cg, ss_cold: the closed form's conversion gain as the noise bench prints it (cg_nf_db,
40 sidebands, block runs of the step's cells, extracted core; `signoff sim
build/dev/nf_iip3.toml noise --corner ss_cold -D step=<step>`); the committed cells'
13.34 dB there stands for the whole circuit's 12.59 dB, and a step's predicted whole-
circuit gain is 12.59 dB plus its change.

Cause found: at -25 dBm a tone, lp - ln swings ~180 mV a tone (~370 mV peak with
two), ~330 mV peak at the tap gates; a PMOS pair at gm/ID ~14 steers its whole tail
at ~+-150 mV, so tap B is ~1 dB into compression at the iip3 bench's level (its
two-tone gain 18.96 dB against 19.9 dB small-signal). Taps A and C read 1.7 and 2.9 dB
higher only because the IM3 and the fundamental of a compressed stage do not follow
the 3:1 slope there; they see the same gate swing per unit. Output headroom (s3) and
the LNA (-5.6 dBm at lp - ln) are not the limit. With the gain a tap must give at its
output common mode fixed (gain / CM = gm / ID), the pairs cannot be made more linear
without giving gain: every step trades ~0.8 dB of IIP3 for a dB of conversion gain,
and the worst corner has 2.59 dB to give.

## The iip3 bench on the best steps (whole circuit, tt, schematic leaves, extracted core)

| step | iip3_dbm | im3_dbc | worst path | run folder |
|---|---|---|---|---|
| committed | -16.3 | | | CI run of a513133 |
| s5 | -15.04 | -19.93 | 1 | build/signoff/nf-s5.sim.iip3/ |
| s6 | -14.23 | -21.55 | 1 | build/signoff/nf-s6.sim.iip3/ |

The bench gives ~0.3 dB less than fe2tone predicted (s5 +1.26 against +1.56 dB; s6
+2.07 against +2.40 dB).

## What the steps cost in harmonic rejection

The closed form on block runs at tt (`python3 -m kabir.blocks --corner tt --cells
build/nf/iip3/<step> --closed-form`, schematic core, no mismatch; folders
`build/nf/iip3/blk_<step>/`):

| step | closed-form HRR3 (dB) | closed-form HRR7 (dB) |
|---|---|---|
| s0 | 43.63 | 52.55 |
| s5 | 39.00 | 48.85 |
| s6 | 39.07 | 48.83 |

Both lose ~4.6 dB of HRR3 and ~3.7 dB of HRR7 at tt: the taps' output resistance
(r_o x (1 + gm R)) and their input divider's phase at 3LO and 7LO moved, and the A/C
load factors kA = 0.912, kC = 1.128 were set for the committed taps. With the slow
corners' mixer HRR3 at 39.9-40.0 dB (README), the loss would take them under the
35 dB row.

## Best step, and what landing it needs

s6 (coupling capacitors x0.4, gm R = 0.45 per unit): -14.23 dBm at tt (+2.1 dB), still
4.2 dB short of -10 dBm; s5 (gm R = 0.3): -15.04 dBm with 1.1 dB of gain margin left at
ss_cold (predicted 11.10 dB) against s6's 0.31 dB (10.31 dB). The row's -10 dBm is
out of reach within the gain margin: at ~0.9 dB of IIP3 per dB of gain it would need
~7 dB of gain that the worst corner does not have. To land s5 or s6: new A/C load
factors from the closed form on the new taps (kabir.closedform.compensation on block
runs), then the mixer bench at every corner (cg >= 10 dB at ss_cold, HRR3 and HRR7
>= 35 dB), the enable bench (the coupling time constant RB (CC + Cin) kept at ~8 ns
by taurb 6.26 ns, not measured), the mismatch bench (smaller coupling capacitors and
the degeneration resistors add mismatch to the tap weights) and the iip3 bench again.
