# The network with headroom attempt 5's taps: a band study (closed form and model)

Date: 2026-12-22. A copy of the project with `cells/taps.spice` replaced by attempt 5
of `docs/runs/headroom-attempts.md` (pseudo-differential pairs, replica bleed; ka,
kc as landed, 0.912 / 1.128), everything else as committed (the drawn core's merged
extraction, its hold capacitors as drawn). Not landed; a study for the network to be
chosen once (architecture, "One network, chosen once").

Runs, in that copy:
- `python3 -m kabir.model --band --corners all --los 170e6,250e6,300e6,350e6 --jobs 7
  --workdir build/model-band`: the block runs and the model at 20 points (all ok).
- `python3 -m kabir.compensate build/model-band/*_lo* --hold-scale S` for S = 1, 0.8,
  0.7, 0.6; and the same on the 18 points without ss_cold and ss_hot at 350 MHz (which
  the phase generator limits, below). Closed form, relative load factors on each
  point's measured six-port (within +-0.7 dB of a copy's own block runs at the binding
  points: docs/runs/compensate.md).

## The model at the landed load factors

| corner | LO 170 / 250 / 300 / 350 MHz: HRR3 (dB) | HRR7 (dB) | gain (dB) |
|---|---|---|---|
| tt | 37.20 / 40.55 / 41.55 / 42.29 | 51.47 / 58.57 / 55.07 / 53.69 | 14.61 / 14.22 / 13.95 / 13.66 |
| ss_cold | 41.01 / 40.77 / 39.89 / 33.21 | 48.97 / 47.03 / 46.37 / 39.18 | 13.31 / 12.81 / 12.45 / 11.97 |
| ss_hot | 40.69 / 40.70 / 40.35 / 34.99 | 48.99 / 46.66 / 46.54 / 41.49 | 13.37 / 12.93 / 12.61 / 12.21 |
| ff_cold | 34.40 / 38.19 / 39.86 / 41.09 | 44.87 / 53.35 / 59.51 / 67.38 | 15.28 / 14.95 / 14.72 / 14.47 |
| ff_hot | 34.23 / 38.22 / 39.92 / 41.26 | 44.72 / 53.73 / 59.89 / 62.28 | 15.20 / 14.91 / 14.71 / 14.48 |

The taps' higher output resistance (~1.6x) lowers the hold factor a and the baseband
pole with it: the gain at the slow corners falls ~1 dB against the landed network's
model (13.43 dB at ss_cold 300 MHz there), to 11.97 dB at 350 MHz ss_cold.

## One pair of load factors (closed form)

| points | C_hold | cell ka, kc | worst HRR3 / HRR7 (dB), where | a at 170 MHz (tt / ss_cold / ss_hot / ff_cold / ff_hot) | pole (MHz, same order) |
|---|---|---|---|---|---|
| 20 | x1 | 1.0250, 1.2530 | 34.92 ss_cold 350 / 37.70 ss_cold 350 | 0.186 / 0.118 / 0.136 / 0.238 / 0.257 | 26.9 / 17.3 / 19.9 / 34.2 / 36.8 |
| 20 | x0.8 | 0.9926, 1.3473 | 34.31 ff_hot 170 / 37.89 ss_cold 350 | 0.232 / 0.148 / 0.170 / 0.298 / 0.321 | 32.8 / 21.1 / 24.3 / 41.5 / 44.7 |
| 20 | x0.7 | 0.9876, 1.4465 | 33.88 ss_cold 350 / 37.78 ss_cold 350 | 0.265 / 0.169 / 0.194 / 0.341 / 0.367 | 36.8 / 23.7 / 27.3 / 46.5 / 50.0 |
| 20 | x0.6 | 0.9452, 1.5294 (kc at its bound) | 33.31 ff_cold 170 | | |
| 18 (no ss 350) | x1 | 0.9182, 1.4593 | 38.96 ff_cold 170 / 39.20 ss_hot 170 | as x1 above | as x1 above |
| 18 (no ss 350) | x0.7 | 0.8843, 1.5294 (kc at its bound) | 35.28 ff_cold 170 / 39.58 ss_hot 170 | as x0.7 above | as x0.7 above |

## What it says

- The 350 MHz slow corners are the phase generator's (their edges are 12-17 ps rms
  off at 1.75 GHz; docs/runs/compensate.md, "What limits it"): no load pair reaches
  35 dB there on either taps.
- Without them, one pair gives 39.0 dB over the band on these taps at the drawn hold
  capacitance (against 34.5 dB on the landed taps' 20 points), but the slow corners'
  pole falls to 17-20 MHz, and the gain with it.
- Restoring the pole with a smaller hold capacitance (x0.7) raises a everywhere, and
  the corner spread of a at 170 MHz (ff_hot 0.367 against ss_cold 0.169: 2.2x, where
  the landed network's is 1.6x) then needs more compensation than the cell's bias-only
  width allows (kc at its bound): 35.3 dB.
- So the spread of R_th + R_on over the corners is a figure of the network, not only
  its value: attempt 5's bleed makes R_th 1.58x larger at ss_cold than at ff_hot (the
  landed taps 1.35x). A tap output resistance that holds over the corners (a bleed
  whose conductance does not follow the corner, or the output resistance set by the
  loads alone) is the next thing to try, with C_hold chosen for the pole and the
  compensation over the band, before a band-selected setting.

## A transistor check of one candidate

The same copy with the load factors that the one-pair solve on the 20 points chose at
C_hold x1 (ka 1.0250, kc 1.2530), the drawn core as committed: the whole mixer bench
(`signoff sim signoff/kabir_fold.toml mixer --corner C --at emf=E` in that copy;
transistors, extracted core), 2026-12-22. Per path 0-4:

| corner | level (dBm) | gain (dB) | HRR3 (dB) | HRR7 (dB) | enable to 1 dB (ns) |
|---|---|---|---|---|---|
| tt | -50 | 14.22 / 14.24 / 14.22 / 14.24 / 14.24 | 44.5 / 46.4 / 44.4 / 45.8 / 45.3 | 47.2 / 46.0 / 46.8 / 46.0 / 47.1 | 211.6 |
| tt | -30 | 14.12 / 14.15 / 14.12 / 14.15 / 14.15 | 43.3 / 45.0 / 43.2 / 44.4 / 44.1 | 46.9 / 45.7 / 46.6 / 45.8 / 46.8 | 208.7 |
| tt | -25 | 13.90 / 13.92 / 13.90 / 13.92 / 13.92 | 41.0 / 42.0 / 41.2 / 41.6 / 41.4 | 46.3 / 45.4 / 45.9 / 45.3 / 46.2 | 207.2 |
| ss_cold | -30 | 11.70 / 11.81 / 11.63 / 11.77 / 11.73 | 33.5 / 33.7 / 32.2 / 34.0 / 34.1 | 39.8 / 41.9 / 41.4 / 39.8 / 41.5 | 253.2 |
| ss_cold | -25 | 10.98 / 11.08 / 10.96 / 11.03 / 11.05 | 29.5 / 29.8 / 28.8 / 29.9 / 30.1 | 38.6 / 40.6 / 39.8 / 38.4 / 40.2 | 238.8 |
| ss_hot | -30 | 12.15 / 12.18 / 12.12 / 12.17 / 12.16 | 35.1 / 35.8 / 34.3 / 34.9 / 35.8 | 40.4 / 42.0 / 42.2 / 40.9 / 42.0 | 185.0 |
| ss_hot | -25 | 11.66 / 11.68 / 11.63 / 11.67 / 11.67 | 32.1 / 33.0 / 31.9 / 32.3 / 33.3 | 39.6 / 41.1 / 41.2 / 39.9 / 41.3 | 183.3 |
| ff_cold | -30 | 15.07 (every path) | 47.6 / 48.1 / 47.4 / 48.5 / 47.7 | 51.0 / 50.7 / 51.8 / 50.7 / 51.3 | 186.3 |
| ff_cold | -25 | 14.91 / 14.91 / 14.91 / 14.91 / 14.92 | 46.3 / 46.6 / 46.1 / 47.0 / 46.5 | 50.6 / 50.5 / 51.0 / 50.5 / 50.7 | 186.2 |

- At tt and ff_cold the rejection now holds over the level: HRR3 44.4, 43.2, 41.0 dB at
  -50, -30, -25 dBm at tt (the landed design: 46.3, 55.4, 36.7), the gain 0.3 dB
  compressed at -25 dBm (the landed design: 0.8). The equal compression works.
- At the slow corners it fails: HRR3 32.2 dB at ss_cold and 34.3 at ss_hot at -30 dBm,
  below the locked 35 dB, and ~29-32 at -25 dBm; the gain falls to 11.6 dB at ss_cold
  (12.59 landed). The HRR3 is alike on every path (within 2 dB), so it is a tap weight
  error, not the edges; the closed form on this cell's block runs with the relative
  factors said 48.0 dB at ss_cold and 46.8 at ss_hot at 300 MHz. Not found yet. Two
  checks in the same copy (a scratch script calling kabir.blocks at 300 MHz):
  - not the start: the analog-level transient from a checked operating point (taps
    settled before the tone, `benches/blk_tran.sp`, 20 mV) gives the same, HRR3 32.0
    dB at ss_cold and 34.3 at ss_hot (per path 32.0-34.9 and 34.3-36.3);
  - not only the relative-factor approximation: the closed form on this cell's own block
    runs gives 37.3 dB at ss_cold and 41.4 at ss_hot (per path 37.3-39.9, 41.4-44.7),
    nearer than the relative factors' 48.0 / 46.8 but still 5-7 dB above the
    transistors. The taps bench of the copy (`signoff sim ... taps`) gives open-line
    ratios that hold over the corners (B/A 1.585-1.596, C/A 1.218-1.221 at tt, ss_cold,
    ss_hot, ff_cold, 315 MHz); A's output resistance is 663 ohm at ss_cold and 472 at
    ff_cold. So the closed form misses something of these taps in the switched network
    at the slow corners (at tt it reads 43.5 against the transistors' 43.2). Not landed.
