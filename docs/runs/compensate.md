# One A/C load-factor pair over the band (kabir.compensate)

Date: 2026-12-22. The landed design (cells/taps.spice: ka = 0.912, kc = 1.128; landed
C_hold). The block runs: `python3 -m kabir.model --band --corners ... --los ... --jobs 2
--workdir build/model-band --reuse` at LO 170, 250, 300, 350 MHz and all five corners
(20 points, all ok). Their model/closed-form figures match docs/runs/model-band.md
(for example 32.22 dB ff_cold 170, 36.47 dB tt 170, 44.97 dB tt 300). Each scenario:
`python3 -m kabir.compensate FOLDERS [--hold-scale S]` (`make compensate COMP_HOLD=S`
runs all 20 points); its full output is kept in build/comp/*.txt.

Method (kabir/compensate.py doc). Minimax of min(HRR3, HRR7) over the points and
the five paths. The closed form is applied to each point's measured Network, with
relative load factors. The cell's absolute factors are the relative ones times
0.912 / 1.128, and are bounded to 0.7..13/8.5 (the bias-only units must keep half a
unit). Pole = (6/2pi) a f_LO C_hold/(C_hold + C_L/2); the architecture's estimate 0.955 a f_LO is this
formula without the pin load, which reads ~11 % higher. a ~ 1/f_LO, so the pole does not
depend on the LO: the 170 MHz pole is the pole at every LO.

## Speed and accuracy of the fast solve

The truncation alone, Richardson from M and M/2 against the default M = 80 at the
landed pair, is 0.72 / 0.58 / 0.39 / 0.31 / 0.23 dB off at M = 16 / 20 / 24 / 32 / 40
(tt 170 MHz), and 0.35 dB at M = 24 (tt 350 MHz). So M alone could not meet 0.1 dB
below M ~ 60. The solve therefore works at M = 24, adding a per-point correction: the
M = 80 residues less the M = 24 residues, taken at the present pair and taken again
once the pair has moved. At the chosen pair (all 20 points), the corrected M = 24 HRR
is within **0.071 dB** of M = 80 at the pair +- 0.01 (`--verify`). Every figure reported
is the M = 80 figure. The M = 80 solve here equals closedform.baseband_cm (test).
Cost: a 20-point solve takes ~125 evaluations, about 5 CPU-min. The Networks are cached
in each folder's network.pkl.

## Scenarios (closed form, relative factors on the landed six-ports)

Worst over every point and path. a and pole at 170 MHz for each corner
(tt / ss_cold / ss_hot / ff_cold / ff_hot). The pole is the same at every LO.

| scenario | points | cell ka, kc | worst HRR3 (dB), where | worst HRR7 (dB), where | a at 170 MHz | pole (MHz) |
|---|---|---|---|---|---|---|
| landed pair, C_hold x1 | 20 | 0.912, 1.128 | **32.22** ff_cold 170 | 41.41 ff_cold 170 | 0.247/0.200/0.177/0.325/0.306 | 35.8/29.2/25.9/46.6/43.9 |
| one pair, C_hold x1 | 20 | **0.9614, 1.2695** | **34.52** ss_hot 350 (= ff_cold 170 34.52, ss_cold 350 34.98) | 41.82 ss_cold 350 | same | same |
| one pair, C_hold x0.8 | 20 | 0.9496, 1.3504 | 33.17 ss_hot 350 | 41.39 ff_cold 170 | 0.309/0.250/0.221/0.406/0.382 | 43.6/35.7/31.6/56.6/53.3 |
| one pair, C_hold x1.25 | 20 | 0.9795, 1.2015 | 35.67 ss_cold 350 | 42.14 ss_cold 350 | 0.198/0.160/0.141/0.260/0.245 | **29.3/23.9/21.1**/38.2/35.9 |
| split low 170-250, C_hold x1 | 10 | 0.9207, 1.3555 | 36.02 ss_hot 250 | 41.99 ff_cold 170 | as x1 | as x1 |
| split high 250-350, C_hold x1 | 15 | 0.9743, 1.1465 | 37.71 ff_cold 250 / ss_cold 350 | 43.28 ss_cold 350 | (350: 0.120/0.097/0.086/0.158/0.149) | as x1 |
| split low, C_hold x0.8 | 10 | 0.9120, 1.4458 | 34.34 ss_hot 250 | 39.41 ff_cold 170 | as x0.8 | as x0.8 |
| split high, C_hold x0.8 | 15 | 0.9591, 1.2083 | 36.93 ff_cold 250 | 42.92 ss_cold 350 | | as x0.8 |
| split low, C_hold x1.25 | 10 | 0.9319, 1.2866 | 37.73 ss_hot 250 | 44.45 ss_hot 170 | as x1.25 | as x1.25 (< 34.5) |
| split high, C_hold x1.25 | 15 | 0.9580, 1.0975 | 37.68 ss_cold 350 | 43.40 ss_cold 350 | | as x1.25 (< 34.5) |

The one-pair solve was started again from (0.95, 1.3) and from (1.15, 0.95), on the 10
points at 170/350 MHz, which give the same pair as all 20. Both starts reach
(1.0542, 1.1254) within 2e-6, at 34.518 dB. The tie between ff_cold 170 and ss_hot 350
is the minimax balance.

Both halves of the split include the 250 MHz points, so each setting also holds at the
band edge.

Per point at the one-pair choice (C_hold x1, cell ka 0.9614, kc 1.2695):

| point | LO (MHz) | a | pole (MHz) | HRR3 (dB) | HRR7 (dB) |
|---|---|---|---|---|---|
| tt_lo170 | 170 | 0.247 | 35.8 | 40.56 | 48.75 |
| tt_lo250 | 250 | 0.168 | 35.8 | 46.66 | 51.44 |
| tt_lo300 | 300 | 0.140 | 35.8 | 47.25 | 51.67 |
| tt_lo350 | 350 | 0.120 | 35.8 | 47.22 | 51.58 |
| ss_cold_lo170 | 170 | 0.200 | 29.2 | 44.10 | 50.18 |
| ss_cold_lo250 | 250 | 0.136 | 29.2 | 46.47 | 51.06 |
| ss_cold_lo300 | 300 | 0.113 | 29.2 | 45.04 | 50.25 |
| ss_cold_lo350 | 350 | 0.097 | 29.2 | 34.98 | 41.82 |
| ss_hot_lo170 | 170 | 0.177 | 25.9 | 40.00 | 46.26 |
| ss_hot_lo250 | 250 | 0.120 | 25.9 | 38.83 | 46.29 |
| ss_hot_lo300 | 300 | 0.100 | 25.9 | 38.67 | 46.75 |
| ss_hot_lo350 | 350 | 0.086 | 25.9 | 34.52 | 42.73 |
| ff_cold_lo170 | 170 | 0.325 | 46.6 | 34.52 | 44.37 |
| ff_cold_lo250 | 250 | 0.221 | 46.6 | 40.89 | 50.50 |
| ff_cold_lo300 | 300 | 0.184 | 46.6 | 44.26 | 52.73 |
| ff_cold_lo350 | 350 | 0.158 | 46.6 | 47.28 | 54.05 |
| ff_hot_lo170 | 170 | 0.306 | 43.9 | 37.76 | 46.62 |
| ff_hot_lo250 | 250 | 0.208 | 43.9 | 44.63 | 50.63 |
| ff_hot_lo300 | 300 | 0.173 | 43.9 | 46.33 | 51.22 |
| ff_hot_lo350 | 350 | 0.149 | 43.9 | 46.59 | 51.44 |

## What limits it (each point alone, its own pair; build/model-band/diag.txt)

| point | own-pair ceiling (dB) | same, ideal edges | edge error rms rise/fall (ps) |
|---|---|---|---|
| ss_cold 350 | 37.95 | 59.9 | 16.7 / 11.6 |
| ss_hot 350 | 40.99 | 59.5 | 17.4 / 14.7 |
| ff_cold 170 | 40.17 (kc at the 1.4 relative bound) | 39.1 | 2.5 / 2.5 |
| ff_hot 170 | 43.09 | 43.8 | 3.5 / 3.6 |
| tt 170 | 45.48 | 46.5 | 0.8 / 0.3 |

- At 350 MHz the ss corners are limited by their phase edges: 12-17 ps rms per
  edge, out of a 286 ps slot, and different on each path. One pair of load factors
  acts on all five paths at once, so it cannot undo them. Even with its own pair, ss_cold 350
  reaches only 38 dB. With ideal edges it reaches 60 dB. **40 dB at ss 350 MHz needs
  tighter edges from the phase generator, not another ka/kc.**
- At 170 MHz, a spreads over 0.18-0.33 across the corners, and the large-a ff corners
  want a much larger kc. ff_cold 170 wants relative kc >= 1.4, an absolute kc of ~1.58,
  near the 1.625 limit where the cell runs out of bias-only width. The ss corners want
  kc ~ 1.03-1.13.

## Approximation check: relative factors against the real cell

A copy of cells/taps.spice with ka = 0.9614, kc = 1.2695: the finger counts follow the
cell's notes, the coupling capacitors follow its formulas. Its block runs are compared
with the landed point's six-port at relative factors (1.0542, 1.1254). The check is
`tools/kcheck.py`, and the copies' runs are in build/kcheck*.

| point | HRR3 relative / copy (dB) | HRR7 relative / copy (dB) | copy - relative |
|---|---|---|---|
| tt 300 | 47.25 / 47.81 | 51.67 / 54.61 | HRR3 +0.56, HRR7 +2.95 |
| ff_cold 170 | 34.52 / 35.22 | 44.37 / 44.89 | +0.70, +0.52 |
| ss_hot 350 | 34.52 / **33.84** | 42.73 / 43.62 | -0.68, +0.89 |
| ss_cold 350 | 34.98 / 34.31 | 41.82 / 42.45 | -0.67, +0.62 |

At tt 300, the pair on the landed six-port that best matches the copy's residues is
relative (1.0374, 1.1458), i.e. absolute 0.9461 / 1.2925. So the real cell acts like
ka 1.6 % lower and kc 1.8 % higher than the relative factors say. A residue of ~20 % of
the copy's residue rms remains that no pair explains: the coupling capacitor and the
bias-only units move with k, and the approximation does not see them. On the binding
points this error is +-0.7 dB in HRR3. **With the real cell, the one-pair worst is
33.8 dB (ss_hot 350)**.

## Answer

- **One (ka, kc), landed C_hold: no.** The best single pair is ka 0.9614, kc 1.2695. It gives
  34.5 dB in the closed form, and 33.8 dB with the real cell's block runs at the binding point (ss_hot
  350). The landed pair gives 32.2 dB. The two limits pull in opposite directions:
  ff_cold/ff_hot 170 MHz (large a) against ss_cold/ss_hot 350 MHz (edge timing).
- **C_hold scaled:** x0.8 gives 33.2 dB. It is worse, because a rises; the pole at
  170 MHz is 43.6 MHz at tt and 31.6 MHz at ss_hot. x1.25 gives 35.7 dB, but the pole
  drops to 29.3 MHz at tt and 21.1 MHz at ss_hot, below 2.3 IF = 34.5 MHz, so it is
  ruled out.
- **Two settings, split at 250 MHz, landed C_hold:** the low band 170-250 uses
  ka 0.9207, kc 1.3555 and gives 36.0 dB. The high band 250-350 uses ka 0.9743,
  kc 1.1465 and gives 37.7 dB. So **>= 35 dB holds everywhere in the closed form, with
  ~1 dB of margin** against the +-0.7 dB relative-factor error. 40 dB is not reached:
  the high band is capped by ss 350 edges (own-pair ceiling 38-41 dB), the low band
  by the ff/ss spread of a.
  A per-band C_hold (x1.25) adds ~1.7 dB to the low band but breaks the pole. x0.8 loses
  ~1-2 dB. Neither helps.

## Failures (cause, fix)

1. The fast solve at M = 24 was 0.4-0.7 dB off the default M on measured
   six-ports (0.73 dB on the compensated RC network). Cause: the measured front end's
   sidebands converge more slowly than M^-2.5, so the Richardson step does not close the gap.
   Fix: a per-point full-M correction, re-taken at each new pair (verify: 0.071 dB).
2. In the first solve, the relative bound 1.4 on kc bound ff_cold 170 (absolute 1.58).
   Cause: the bound was a relative guess. Fix: absolute cell bounds 0.7..13/8.5, from
   the bias-only width.
3. Two tests expected wrong answers: k_a undoing a 3 % gain error by 1/1.03, and
   k_c unmoved. Cause: the load scales the tap's weight by less than its gain, because
   R_on is in series, and A's error also moves C's optimum. Fix: the exact known answer,
   a point pre-loaded by (1.05, 0.95) whose chosen pair must be divided by it, plus a
   direction test for the gain error.
4. With the chosen pair, the relative-factor closed form is 0.7 dB optimistic at the
   binding point (ss_hot 350: 34.5 against the copy's 33.8). It is not fixed here. The next step is
   to re-run the binding points' block runs on the chosen cell, and to solve again from
   them.
5. Open: by the averaged-pole formula the landed design's ss poles (29.2, 25.9 MHz)
   are already below 34.5 MHz, since a at 170 MHz is 0.18-0.20 at ss, below the ~0.21 that a pole of 2.3 IF needs at 170 MHz.
   An AC/transient check of the ss pole is needed before C_hold moves in any direction.
