# Planted-perturbation cross-checks: closed form on block runs against the transient

Date: 2026-12-21 03:14 UTC. Written by `python3 tools/crosscheck.py --perturb` (`make perturb`), tree at 548fe71.

## What was run

- Cells: the project's `cells/` copied once into `build/cf/snap` (sha1 below), then into `build/cf/<case>/`; each perturbation is a patch in `tests/cases/` applied there with `patch -p1`, never to the project.
- Block runs (`benches/blk_taps.sp`, `blk_switches.sp`, `blk_hold.sp`, `blk_edges.sp` through `kabir/blocks.py`) of each copy at tt; the closed form (`kabir/closedform.py`: conversion matrix on the measured six-port, |m| <= 80).
- Transient of the same copy (`benches/blk_tran.sp`): `kabir_fold_analog` at tt, bench controls (bias_en, ring_load, clk_en through 50 ohm, 200 ps edges) from a checked operating point, LO 300 MHz, IF 15 MHz, EMF 2 mV, LO+IF then 3LO+IF then 7LO+IF, `method=gear reltol=1e-3 klu`, 50 ps step cap; figures by `kabir.post mixer` (kabir.measure).
- Pass: HRR3 and HRR7 of the closed form within 1 dB of the transient's.

Cells run (sha1 of `build/cf/snap/cells/*`):

- `bias.spice` 28ed38582b98137fc9404b51341d0602b4e5835c
- `kabir_fold.spice` 1cf0995eb051e4ab316bf0beb4a315101c7c1ada
- `kabir_fold_analog.spice` ec46715957d638c5c918ef7f6f88e9ac66f8980a
- `kabir_fold_cosim.spice` ccc772d151f7d33fed5f80ebab9735ab50e0cfea
- `lna.spice` bbe827ad3648b4a73285b4732404705f26886dd7
- `npath_core.spice` 6331b8b208c6ff7eaebba847c46e6ee16bce67ae
- `phasegen.spice` c66e126073ef58808a1a7e16d5aabe6d13837dad
- `taps.spice` 063a23d8e375cd2af5a8f5bba5e1dba7ee7d4627

| case | perturbation |
|---|---|
| nominal | none |
| tap_gain | `tests/cases/perturb_tap_gain.patch`: Deliberate perturbation for the closed-form cross-check, applied to a copy (build/cf/), never to the project: tap A's gain down. Tap A's eight signal units per side made 2% narrower (W 8 WU -> 0.98 x 8 WU, same fingers). The tail current is fixed, so the pair's VSG rises a little and the signal units' current and gm fall by less than 2%: the taps block run gives tap A's open line voltage -0.9% (tt), the others unchanged. Applied with `patch -p1` by tools/crosscheck.py --perturb. |
| edge | `tests/cases/perturb_edge.patch`: Deliberate perturbation for the closed-form cross-check, applied to a copy (build/cf/), never to the project: phase 3's edges +3 ps. Gate line g3 loaded with 20 fF more: its driver's rising edge comes +3.4 ps and its falling edge +2.9 ps later (npath_drv with six switch gates, tt; 0.17 and 0.14 ps/fF). Applied with `patch -p1` by tools/crosscheck.py --perturb. |
| switch_w | `tests/cases/perturb_switch_w.patch`: Deliberate perturbation for the closed-form cross-check, applied to a copy (build/cf/), never to the project: one switch's W -10%. Switch Xs0ap (phase 0, tap A, p line -> bb0p) 10 um -> 9 um (ng 4 kept). Applied with `patch -p1` by tools/crosscheck.py --perturb. |
| tap_load | `tests/cases/perturb_tap_load.patch`: Deliberate perturbation for the closed-form cross-check, applied to a copy (build/cf/), never to the project: tap A's load -2%. Both load resistors of tap A made 2% lower (rppd width 4 um -> 4.0816 um: sheet and end resistance both scale with 1/w). Applied with `patch -p1` by tools/crosscheck.py --perturb. |

## Figures (dB; worst path)

| case | HRR3 closed form | HRR3 transient | diff | HRR7 closed form | HRR7 transient | diff | cg closed form | cg transient | verdict |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 43.54 | 44.80 | -1.25 | 54.47 | 50.81 | +3.66 | 14.69 | 14.77 | MISS |
| tap_gain | 41.33 | 41.46 | -0.13 | 52.20 | 49.21 | +2.99 | 14.68 | 14.76 | MISS |
| edge | 42.49 | 42.46 | +0.03 | 52.08 | 49.14 | +2.94 | 14.68 | 14.76 | MISS |
| switch_w | 41.49 | 41.93 | -0.44 | 54.23 | 51.00 | +3.24 | 14.69 | 14.77 | MISS |
| tap_load | 43.71 | 43.39 | +0.33 | 53.63 | 49.73 | +3.90 | 14.65 | 14.74 | MISS |

Worst paths, nominal: closed form hrr3 2, hrr7 4; transient hrr3 2, hrr7 4.
Worst paths, tap_gain: closed form hrr3 2, hrr7 4; transient hrr3 0, hrr7 1.
Worst paths, edge: closed form hrr3 3, hrr7 4; transient hrr3 2, hrr7 4.
Worst paths, switch_w: closed form hrr3 0, hrr7 4; transient hrr3 0, hrr7 4.
Worst paths, tap_load: closed form hrr3 2, hrr7 4; transient hrr3 2, hrr7 4.

## The perturbation alone

The residue X(nLO+IF)/X(LO+IF) of each path, perturbed minus nominal (the same windows and time origin in both runs), as a rejection: HRRn of the perturbation alone = -20 log10 |r_pert - r_nom|, worst path. It takes out the nominal residue, which the closed form and the transient do not share (see the nominal row).

| case | HRR3 alone, closed form | HRR3 alone, transient | diff | HRR7 alone, closed form | HRR7 alone, transient | diff |
|---|---|---|---|---|---|---|
| tap_gain | 51.30 (path 3) | 49.45 (path 2) | +1.85 | 64.01 (path 0) | 60.13 (path 1) | +3.88 |
| edge | 53.48 (path 3) | 50.11 (path 3) | +3.37 | 57.61 (path 3) | 54.27 (path 3) | +3.35 |
| switch_w | 53.04 (path 0) | 51.77 (path 0) | +1.27 | 69.21 (path 0) | 68.40 (path 0) | +0.80 |
| tap_load | 72.60 (path 4) | 56.81 (path 2) | +15.79 | 70.04 (path 4) | 63.79 (path 4) | +6.25 |

## Run times (ngspice wall / CPU, s)

- nominal: blk_taps 25 / 25, blk_switches 20 / 20, blk_hold 7 / 7, blk_edges 133 / 132, blk_tran 1741 / 2820
- tap_gain: blk_taps 27 / 26, blk_switches 17 / 17, blk_hold 7 / 7, blk_edges 143 / 142, blk_tran 1735 / 1413
- edge: blk_taps 20 / 20, blk_switches 15 / 15, blk_hold 5 / 5, blk_edges 110 / 110, blk_tran 1423 / 2671
- switch_w: blk_taps 20 / 20, blk_switches 12 / 12, blk_hold 5 / 5, blk_edges 123 / 123, blk_tran 1427 / 2539
- tap_load: blk_taps 29 / 29, blk_switches 21 / 21, blk_hold 7 / 7, blk_edges 148 / 144, blk_tran 1485 / 2617

## Network of `nominal`

Six-port: Y at the sidebands f_if + m f_lo, |m| <= 80; a = T_slot / (2 (R_th + R_on) C_hold) = 0.1406 (R_th at IF).

| tap | output CM (V) | V_line(LO+IF) | V_line(3LO+IF) | V_line(7LO+IF) |
|---|---|---|---|---|
| A | 0.2500 | 7.249 / -28.59 deg | 4.31 / -74.11 deg | 1.969 / -114.64 deg |
| B | 0.2500 | 12.9 / -28.76 deg | 7.653 / -74.58 deg | 3.471 / -115.43 deg |
| C | 0.2500 | 8.95 / -29.29 deg | 5.272 / -75.98 deg | 2.339 / -117.69 deg |

V_line: open-circuit differential line voltage per volt of source EMF. Self admittance of each tap's p line, as R (ohm) // C (fF):

| tap | IF | LO+IF | 7LO+IF | 80LO+IF |
|---|---|---|---|---|
| A | 327.4 // 516.7 | 321.3 // 202.4 | 310.4 // 180.3 | 298.9 // 177.1 |
| B | 358.4 // 596.2 | 346.7 // 231.3 | 314.1 // 178.7 | 283.3 // 164.7 |
| C | 404.7 // 465.5 | 396.3 // 185.9 | 380.3 // 165.2 | 359.5 // 161.6 |

Largest coupling between lines of different taps at LO+IF, |Y_ij| / sqrt(|Y_ii Y_jj|): 0.0328.

R_on (ohm), the sixty switches: mean 107.800, min 107.791, max 107.807.

C_hold (pF) per path: 2.5149, 2.5149, 2.5149, 2.5149, 2.5149; mean 2.5149 pF; pin to ground (mean) 0.5525 pF.

Gate edges (g0..g9 at vdd/2, relative to g0's rise), error from the ideal slot edge in ps (slot 333.3 ps):

| phase | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | +0.00 | +35.09 | -0.03 | +35.50 | -0.02 | +35.50 | -0.03 | +35.54 | -0.03 | +35.53 |
| fall | +34.77 | -2.89 | +35.17 | -2.84 | +35.14 | -2.81 | +35.22 | -2.83 | +35.15 | -2.80 |

## Network of `tap_gain`

Six-port: Y at the sidebands f_if + m f_lo, |m| <= 80; a = T_slot / (2 (R_th + R_on) C_hold) = 0.1406 (R_th at IF).

| tap | output CM (V) | V_line(LO+IF) | V_line(3LO+IF) | V_line(7LO+IF) |
|---|---|---|---|---|
| A | 0.2500 | 7.183 / -28.46 deg | 4.279 / -73.94 deg | 1.958 / -114.46 deg |
| B | 0.2500 | 12.91 / -28.67 deg | 7.672 / -74.50 deg | 3.482 / -115.39 deg |
| C | 0.2500 | 8.956 / -29.20 deg | 5.285 / -75.89 deg | 2.346 / -117.66 deg |

V_line: open-circuit differential line voltage per volt of source EMF. Self admittance of each tap's p line, as R (ohm) // C (fF):

| tap | IF | LO+IF | 7LO+IF | 80LO+IF |
|---|---|---|---|---|
| A | 327.6 // 506.4 | 321.6 // 200.8 | 310.9 // 179.4 | 299.5 // 176.3 |
| B | 358.4 // 596.2 | 346.7 // 231.3 | 314.0 // 178.8 | 283.1 // 164.7 |
| C | 404.7 // 465.5 | 396.3 // 185.9 | 380.2 // 165.2 | 359.3 // 161.6 |

Largest coupling between lines of different taps at LO+IF, |Y_ij| / sqrt(|Y_ii Y_jj|): 0.0328.

R_on (ohm), the sixty switches: mean 107.798, min 107.791, max 107.807.

C_hold (pF) per path: 2.5149, 2.5149, 2.5149, 2.5149, 2.5149; mean 2.5149 pF; pin to ground (mean) 0.5525 pF.

Gate edges (g0..g9 at vdd/2, relative to g0's rise), error from the ideal slot edge in ps (slot 333.3 ps):

| phase | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | +0.00 | +35.09 | -0.03 | +35.50 | -0.02 | +35.50 | -0.03 | +35.54 | -0.03 | +35.53 |
| fall | +34.77 | -2.89 | +35.17 | -2.84 | +35.14 | -2.81 | +35.22 | -2.83 | +35.14 | -2.81 |

## Network of `edge`

Six-port: Y at the sidebands f_if + m f_lo, |m| <= 80; a = T_slot / (2 (R_th + R_on) C_hold) = 0.1406 (R_th at IF).

| tap | output CM (V) | V_line(LO+IF) | V_line(3LO+IF) | V_line(7LO+IF) |
|---|---|---|---|---|
| A | 0.2500 | 7.249 / -28.59 deg | 4.31 / -74.11 deg | 1.969 / -114.64 deg |
| B | 0.2500 | 12.9 / -28.76 deg | 7.653 / -74.58 deg | 3.471 / -115.43 deg |
| C | 0.2500 | 8.95 / -29.29 deg | 5.272 / -75.98 deg | 2.339 / -117.69 deg |

V_line: open-circuit differential line voltage per volt of source EMF. Self admittance of each tap's p line, as R (ohm) // C (fF):

| tap | IF | LO+IF | 7LO+IF | 80LO+IF |
|---|---|---|---|---|
| A | 327.4 // 516.7 | 321.3 // 202.4 | 310.4 // 180.3 | 299.1 // 177.1 |
| B | 358.4 // 596.2 | 346.7 // 231.3 | 314.1 // 178.7 | 283.4 // 164.7 |
| C | 404.7 // 465.5 | 396.3 // 185.9 | 380.3 // 165.2 | 359.7 // 161.6 |

Largest coupling between lines of different taps at LO+IF, |Y_ij| / sqrt(|Y_ii Y_jj|): 0.0328.

R_on (ohm), the sixty switches: mean 107.800, min 107.791, max 107.807.

C_hold (pF) per path: 2.5149, 2.5149, 2.5149, 2.5149, 2.5149; mean 2.5149 pF; pin to ground (mean) 0.5525 pF.

Gate edges (g0..g9 at vdd/2, relative to g0's rise), error from the ideal slot edge in ps (slot 333.3 ps):

| phase | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | +0.00 | +35.06 | -0.05 | +38.95 | -0.03 | +35.44 | -0.05 | +35.55 | -0.04 | +35.53 |
| fall | +34.73 | -2.90 | +35.15 | +0.05 | +35.10 | -2.80 | +35.25 | -2.84 | +35.16 | -2.82 |

## Network of `switch_w`

Six-port: Y at the sidebands f_if + m f_lo, |m| <= 80; a = T_slot / (2 (R_th + R_on) C_hold) = 0.1406 (R_th at IF).

| tap | output CM (V) | V_line(LO+IF) | V_line(3LO+IF) | V_line(7LO+IF) |
|---|---|---|---|---|
| A | 0.2500 | 7.25 / -28.58 deg | 4.31 / -74.08 deg | 1.97 / -114.60 deg |
| B | 0.2500 | 12.9 / -28.76 deg | 7.653 / -74.58 deg | 3.471 / -115.43 deg |
| C | 0.2500 | 8.95 / -29.29 deg | 5.272 / -75.98 deg | 2.339 / -117.70 deg |

V_line: open-circuit differential line voltage per volt of source EMF. Self admittance of each tap's p line, as R (ohm) // C (fF):

| tap | IF | LO+IF | 7LO+IF | 80LO+IF |
|---|---|---|---|---|
| A | 327.4 // 516.1 | 321.3 // 201.7 | 310.4 // 179.6 | 299.2 // 176.5 |
| B | 358.4 // 596.2 | 346.7 // 231.3 | 314.1 // 178.7 | 283.3 // 164.7 |
| C | 404.7 // 465.5 | 396.3 // 185.9 | 380.3 // 165.2 | 359.5 // 161.6 |

Largest coupling between lines of different taps at LO+IF, |Y_ij| / sqrt(|Y_ii Y_jj|): 0.0328.

R_on (ohm), the sixty switches: mean 108.023, min 107.791, max 121.153.

C_hold (pF) per path: 2.5149, 2.5149, 2.5149, 2.5149, 2.5149; mean 2.5149 pF; pin to ground (mean) 0.5524 pF.

Gate edges (g0..g9 at vdd/2, relative to g0's rise), error from the ideal slot edge in ps (slot 333.3 ps):

| phase | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | +0.00 | +35.22 | +0.10 | +35.70 | +0.11 | +35.67 | +0.14 | +35.70 | +0.12 | +35.69 |
| fall | +34.71 | -2.74 | +35.37 | -2.68 | +35.33 | -2.68 | +35.42 | -2.67 | +35.31 | -2.67 |

## Network of `tap_load`

Six-port: Y at the sidebands f_if + m f_lo, |m| <= 80; a = T_slot / (2 (R_th + R_on) C_hold) = 0.1413 (R_th at IF).

| tap | output CM (V) | V_line(LO+IF) | V_line(3LO+IF) | V_line(7LO+IF) |
|---|---|---|---|---|
| A | 0.2451 | 7.147 / -28.47 deg | 4.256 / -73.85 deg | 1.952 / -114.24 deg |
| B | 0.2500 | 12.91 / -28.74 deg | 7.658 / -74.58 deg | 3.472 / -115.45 deg |
| C | 0.2500 | 8.952 / -29.27 deg | 5.275 / -75.98 deg | 2.34 / -117.72 deg |

V_line: open-circuit differential line voltage per volt of source EMF. Self admittance of each tap's p line, as R (ohm) // C (fF):

| tap | IF | LO+IF | 7LO+IF | 80LO+IF |
|---|---|---|---|---|
| A | 321.7 // 516.4 | 315.8 // 202.3 | 305.2 // 180.3 | 294.2 // 177.1 |
| B | 358.4 // 596.2 | 346.7 // 231.3 | 314.1 // 178.7 | 283.3 // 164.7 |
| C | 404.7 // 465.5 | 396.3 // 185.9 | 380.3 // 165.2 | 359.5 // 161.6 |

Largest coupling between lines of different taps at LO+IF, |Y_ij| / sqrt(|Y_ii Y_jj|): 0.0328.

R_on (ohm), the sixty switches: mean 107.298, min 106.295, max 107.807.

C_hold (pF) per path: 2.5149, 2.5149, 2.5149, 2.5149, 2.5149; mean 2.5149 pF; pin to ground (mean) 0.5525 pF.

Gate edges (g0..g9 at vdd/2, relative to g0's rise), error from the ideal slot edge in ps (slot 333.3 ps):

| phase | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | +0.00 | +35.15 | -0.09 | +35.55 | +0.00 | +35.51 | -0.01 | +35.55 | -0.02 | +35.51 |
| fall | +34.78 | -2.89 | +35.26 | -2.80 | +35.21 | -2.80 | +35.28 | -2.80 | +35.15 | -2.76 |

