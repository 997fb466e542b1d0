# The taps' headroom: compression at the interface level, attempts [R23, R29]

Row `kabir_fold:spec:tap_compression`: each tap's gain at LO+IF (315 MHz) at -30 dBm
against its gain at -50 dBm, within +-0.1 dB, every corner (frontend bench,
`benches/frontend.sp`, post `kabir.post frontend`: bias, LNA, taps and the extracted
core with its phases low; schematic front end). The aims beside it: the three taps'
gain changes equal (the harmonic nulls need the weights to hold with the level), the
small-signal tap gains no lower than the landed cell's at any corner (the conversion
gain has 0.6 dB over its 12 dB aim at ss_cold), the taps bench's rows met.

Every attempt below ran in a copy of the project (`signoff sim
signoff/kabir_fold.toml frontend taps --corner ...` in that copy; attempt 2 also with
a one-tap quasi-static scratch model, not kept). None is landed: the output
resistance and the hold network move together (architecture, "One network, chosen
once"), so the taps change once, with the hold capacitance and the compensation.
Cells of attempts 2 and 3: the diffs `headroom-attempt2.diff` and
`headroom-attempt3.diff` beside this file.

## Attempt 1: the landed cell

comp30 A / B / C (dB): tt -0.17 / -0.30 / -0.22, ss_cold -0.33 / -0.61 / -0.42, ss_hot
-0.15 / -0.27 / -0.19, ff_cold -0.20 / -0.34 / -0.25, ff_hot -0.18 / -0.38 / -0.24;
comp25 tt -0.55 / -1.02 / -0.71, ss_cold -1.04 / -2.14 / -1.39 (`docs/runs/levels.md`).
Output common mode V_R 0.155 V at ss_cold to 0.345 V at ff_hot (I x R of a constant-gm
current: 0.58x at ss_cold), output resistance A / B / C 290 / 309 / 356 ohm at tt.

## Attempt 2: loads 1.9x, 3 um units, a replica-referenced bleed

- A fixed bleed (b = 0.4 of each side's current, mirrored from i_tu / i_tc; operating
  point only): failed. V_R then follows I x R: 0.19 V at ss_cold (the bleeder in triode
  at the trough of B's swing), 0.36 V at ff_hot (the pairs out of saturation at the peak).
- Then: units 3 um (one finger, gm/ID ~8, same current), R0 760 ohm, vbp 0.077 V, and on
  every output an NMOS sink whose gate comes from a replica of one B side (one tail unit
  into 13 R_B in parallel with an NMOS diode): V_R = the replica node, 0.245-0.276 V at
  every corner; the bleed turns itself off at ss_cold. Rout x Cout equalised by MIM pads
  on A and B (without them C's output pole sat 12% low and C/A missed by -1.0 to -1.6%).
- comp30 A / B / C: tt -0.13 / -0.23 / -0.15, ss_cold -0.17 / -0.28 / -0.21, ss_hot
  -0.11 / -0.20 / -0.14, ff_cold -0.14 / -0.26 / -0.18, ff_hot -0.14 / -0.35 / -0.19 (at
  ff_hot b = 0.60 puts B's bleeder in triode at the trough); comp25 tt -0.41 / -0.82 /
  -0.51. gain_b_db 21.94-22.17 dB (landed 21.29-21.97), B/A +0.12 to +0.92%, C/A -0.05
  to +0.41%, 4.67 mW at tt. Output resistance 1.5-1.8x (tt 459 / 500 / 566 ohm), so the
  hold factor a falls by about that much unless the hold capacitance follows.
- Bleeder noise (estimate from the operating point, not a noise run): +1.8 dB on tap B's
  own output noise at tt, +2.4 dB at ff_hot, ~0 at ss_cold; input-referred tap noise
  about +3.8 dB against the landed cell (half the halved gm/ID, half the bleeder).
- Loads 960 ohm with 2.4 um units (tt and ss_cold only): no better (-0.12 / -0.23 /
  -0.15 at tt): the gain rose instead, and the bleeders at b = 0.52 add their own
  drain-voltage nonlinearity.
- Finding: with every gate at one V_id, a pair's compression comes mostly from its tail
  (the source node moving with V_id^2); A's and C's five bias-only units share their
  pair's tail and dilute it, so the taps compress in the ratio of the signal fraction f
  of the tail current: A 8 / (13 / kA) = 0.56, B 1, C 0.69 (quasi-static check: f from 1
  to 0.56 to 0.3 takes B from -0.32 to -0.23 to -0.18 dB at tt; holding the source node
  fixed takes B from -0.32 to -0.16 dB; raising the pairs' VSD changes nothing).

## Attempt 3: A's and C's bias-only current off the tail

The landed cell with A's and C's bias-only units replaced by PMOS current sources
from vdd into the outputs (gate on the tail mirror's i_tu, L 0.5 um, the same current),
and their tails cut to 16 units, so that every pair has f = 1:
comp30 A / B / C tt -0.34 / -0.29 / -0.32, ss_cold -0.72 / -0.60 / -0.68, ff_hot -0.25 /
-0.38 / -0.28; comp25 tt -1.16 / -1.00 / -1.10, ss_cold -2.49 / -2.13 / -2.39. The
three taps now compress within 0.13 dB of each other at -30 dBm (0.20-0.28 dB apart in
attempt 1), confirming the finding of attempt 2, but the current sources' output
resistance (L 0.5 um) replaces the bias-only units' lower one: A's and C's gains rose
0.58 and 0.22 dB, B/A -6.6% and C/A -2.5% at tt, so the loads would need re-trimming.
Failed as it stands (ratio rows); kept as the direction for the next attempt: f = 1 on
every tap with attempt 2's replica bleed and unit sizing.

## Attempt 4: attempt 2 with f = 1 on every tap

Attempt 2's cell with A's and C's bias-only units on tails of their own (diff
`headroom-attempt4.diff`). comp30 A / B / C: tt -0.19 / -0.23 / -0.19, ss_cold -0.32 /
-0.28 / -0.30, ss_hot -0.17 / -0.20 / -0.17, ff_cold -0.22 / -0.26 / -0.22, ff_hot -0.17 /
-0.35 / -0.21; comp25 tt -0.61 / -0.82 / -0.63. A and C now compress like B, but worse
than before, not B better: the dominant term is the tail constraint at DC. With a
fixed tail current the pair's common source falls with the rectified V_id^2 term and
takes overdrive from the pair (about -0.17 dB of B's -0.23 dB at -30 dBm, tt); the
bias-only units on the same tail absorbed part of it, hence the f-dependence. An
ideal 5 or 20 pF capacitor on the tail (scratch run, tt) took A only from -0.19 to
-0.16 dB: the effect is at DC, not at twice the signal frequency. Failed (comp30).

## Attempt 5: pseudo-differential pairs (no tail), replica-biased gates

Attempt 2 with the tail current sources removed (diff `headroom-attempt5.diff`): each
unit's source goes to vdd through its share of 24 ohm per 26 units (30 mV at tt;
common-mode degeneration only, the common source is a virtual ground
differentially); the DC current is set by the gate bias from a replica diode (1.1
units at the unit density) on each reference pin (i_tu: A, C and the bleed replica;
i_tc: B); A's and C's bias-only units keep degenerated sources of their own, so the
equal common mode [R1] and the kA, kC construction [R6] hold; R0 = 1.8 x 400 ohm, the
bleed as in attempt 2; A's time-constant pad 140 fF x (kc/ka - 1).

| corner | comp30 A / B / C (dB) | comp25 A / B / C (dB) | gain A / B / C (dB) | cm spread (mV) | B/A, C/A (%) | taps power (mW) | rout A / B / C (ohm) |
|---|---|---|---|---|---|---|---|
| tt | -0.053 / -0.062 / -0.055 | -0.17 / -0.27 / -0.18 | 17.71 / 22.75 / 19.54 | 1.48 | +0.25, -0.23 | 4.80 | 460 / 501 / 567 |
| ss_cold | -0.084 / **-0.101** / -0.089 | -0.26 / -0.32 / -0.28 | 17.46 / 22.52 / 19.30 | 0.40 | +0.46, -0.13 | 2.47 | 590 / 643 / 728 |
| ss_hot | -0.056 / -0.073 / -0.059 | -0.18 / -0.30 / -0.20 | 17.15 / 22.20 / 18.99 | 1.15 | +0.38, -0.12 | 3.93 | 510 / 556 / 630 |
| ff_cold | -0.056 / -0.059 / -0.057 | -0.18 / -0.24 / -0.18 | 18.03 / 23.06 / 19.85 | 1.73 | +0.14, -0.33 | 5.55 | 417 / 454 / 514 |
| ff_hot | -0.064 / **-0.192** / -0.089 | -0.22 / **-0.70** / -0.34 | 17.82 / 22.84 / 19.64 | 1.69 | +0.12, -0.29 | 8.33 | 373 / 406 / 459 |

Highest tap common mode at ss_hot 0.277 V. Met at tt, ss_hot and ff_cold; ss_cold
0.001 dB outside; ff_hot open: there the bleed takes ~60% of the current and V_R is
0.245 V, so B's bleeders fall to ~0.12 V drain-source at the trough (below Vdsat
~0.16 V); degenerating the bleeders took B only to -0.174 dB. The three taps'
compressions at -25 dBm lie within 0.1 dB of each other at tt, ss_cold and ff_cold,
0.12 dB at ss_hot, 0.48 dB at ff_hot. The tap gains are 0.3-1.2 dB above the landed
cell's. The best figure so far; not landed, and not yet run: mismatch (the current is
now set by an L 0.13 um replica, not L 0.5 um tails), the input common mode (no tail:
the LNA outputs' common mode reaches the tap outputs), the enable and start-up benches
(the gates now recover after enable through the replica diodes), noise; the output
resistance is ~1.6x the landed cell's, so the hold network follows it (the band study
of this cell: docs/runs/compensate.md).

Attempt 5 on the whole mixer (a copy, with the load factors the band study chose for
it; docs/runs/network-study.md, "A transistor check of one candidate"): HRR3 at tt 44.4,
43.2 and 41.0 dB at -50, -30 and -25 dBm, flat with the level, but 32.2 dB at ss_cold
and 34.3 at ss_hot at -30 dBm (every path alike: a weight error at the slow corners,
not found yet), gain 11.6 dB at ss_cold, enable 253 ns there.
