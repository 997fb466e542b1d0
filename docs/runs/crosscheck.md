# Closed form on block runs against the whole-circuit transient, at typical

Date: 2026-12-20 20:25 UTC. Written by `python3 tools/crosscheck.py` (`make crosscheck`).

## What was run

- Block runs (`kabir/blocks.py`) of `kabir_fold_analog` on the schematic at tt (1.2 V, 27 C), LO 300 MHz, IF 15 MHz; ngspice run times: taps 25.2 s, switches 22.8 s, hold 8.1 s, edges 188.6 s.
- Closed form (`kabir/closedform.py`) on the measured Network, once for each line model (`tone`: R_th and C_line at LO+IF; `split`: R_th at IF, C_line at 100 LO; see `kabir/blocks.py`): figures as `kabir.post mixer` defines them, worst path, per volt of source EMF.
- Transistors: `kabir.post mixer` figures of the mixer run at tt of `signoff run signoff/kabir_fold.toml` on commit bb64f2d in a clean clone (its `build/signoff/kabir_fold/spec/mixer/tt/post.log`, 2026-12-20 20:19 UTC).

## Network (block runs of the schematic, tt)

Line model `tone`: a = T_slot / (2 (R_th + R_on) C_hold) = 0.1561

| tap | R_th (ohm) | C_line (fF) | output CM (V) | g(LO+IF) | g(3LO+IF) | g(7LO+IF) |
|---|---|---|---|---|---|---|
| A | 288.6 | 229.5 | 0.2500 | 7.311 / -21.12 deg | 4.612 / -53.26 deg | 2.624 / -73.28 deg |
| B | 307.5 | 297.9 | 0.2500 | 13.11 / -18.49 deg | 8.649 / -46.81 deg | 5.467 / -64.83 deg |
| C | 354.4 | 213.1 | 0.2500 | 9.049 / -20.79 deg | 5.747 / -52.51 deg | 3.313 / -72.59 deg |

Ratios of g at LO+IF: B/A = 1.793 / +2.63 deg, C/A = 1.238 / +0.32 deg.

Line model `split`: a = T_slot / (2 (R_th + R_on) C_hold) = 0.1512

| tap | R_th (ohm) | C_line (fF) | output CM (V) | g(LO+IF) | g(3LO+IF) | g(7LO+IF) |
|---|---|---|---|---|---|---|
| A | 297.9 | 181.6 | 0.2500 | 7.291 / -22.48 deg | 4.513 / -56.83 deg | 2.425 / -78.93 deg |
| B | 325.5 | 169.0 | 0.2500 | 12.98 / -22.55 deg | 8.027 / -57.04 deg | 4.299 / -79.26 deg |
| C | 367.9 | 164.7 | 0.2500 | 9.014 / -22.45 deg | 5.582 / -56.78 deg | 3.003 / -78.86 deg |

Ratios of g at LO+IF: B/A = 1.78 / -0.08 deg, C/A = 1.236 / +0.02 deg.

g: open-circuit Thevenin gain from the source EMF to the differential line, g = V_line (1 + j w R_th C_line), R_th and C_line per side. The measured open line voltage per EMF, V_line:

| tap | V_line(LO+IF) | V_line(3LO+IF) | V_line(7LO+IF) |
|---|---|---|---|
| A | 7.249 / -28.59 deg | 4.31 / -74.11 deg | 1.969 / -114.64 deg |
| B | 12.9 / -28.76 deg | 7.653 / -74.58 deg | 3.471 / -115.43 deg |
| C | 8.95 / -29.29 deg | 5.272 / -75.98 deg | 2.339 / -117.69 deg |

Line admittance per side, as R (ohm), C (fF), against frequency (one line driven, the others open):

| tap | IF | 1LO+IF | 3LO+IF | 7LO+IF | 100LO |
|---|---|---|---|---|---|
| A | 297.9, 766.2 | 288.6, 229.5 | 280.8, 202.0 | 275.9, 189.6 | 259.3, 181.6 |
| B | 325.5, 934.2 | 307.5, 297.9 | 282.2, 229.8 | 266.6, 190.7 | 241.1, 169.0 |
| C | 367.9, 710.0 | 354.4, 213.1 | 342.4, 185.5 | 334.9, 172.7 | 311.1, 164.7 |

R_on (ohm), the sixty switches: mean 107.80, min 107.79, max 107.81.

| phase | Ap | An | Bp | Bn | Cp | Cn |
|---|---|---|---|---|---|---|
| 0 | 107.80 | 107.80 | 107.79 | 107.79 | 107.81 | 107.81 |
| 1 | 107.80 | 107.80 | 107.79 | 107.79 | 107.81 | 107.81 |
| 2 | 107.80 | 107.80 | 107.79 | 107.79 | 107.81 | 107.81 |
| 3 | 107.80 | 107.80 | 107.79 | 107.79 | 107.81 | 107.81 |
| 4 | 107.80 | 107.80 | 107.79 | 107.79 | 107.81 | 107.81 |
| 5 | 107.80 | 107.80 | 107.79 | 107.79 | 107.81 | 107.81 |
| 6 | 107.80 | 107.80 | 107.79 | 107.79 | 107.81 | 107.81 |
| 7 | 107.80 | 107.80 | 107.79 | 107.79 | 107.81 | 107.81 |
| 8 | 107.80 | 107.80 | 107.79 | 107.79 | 107.81 | 107.81 |
| 9 | 107.80 | 107.80 | 107.79 | 107.79 | 107.81 | 107.81 |

C_hold (pF) per path: 2.5149, 2.5149, 2.5149, 2.5149, 2.5149; the Network takes the mean 2.5149 pF.
Pin capacitance to ground (pF; switch junctions and overlaps, wire, the 0.5 pF load): bb0p 0.5525, bb0n 0.5525, bb1p 0.5525, bb1n 0.5525, bb2p 0.5525, bb2n 0.5525, bb3p 0.5525, bb3n 0.5525, bb4p 0.5525, bb4n 0.5525; the Network takes the mean 0.5525 pF.

Gate edges (g0..g9 at vdd/2, relative to g0's rise, mean of the last 2 LO periods), error from the ideal slot edge in ps (slot 333.3 ps):

| phase | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | +0.00 | +35.16 | -0.06 | +35.56 | -0.00 | +35.55 | -0.01 | +35.54 | -0.05 | +35.57 |
| fall | +34.81 | -2.90 | +35.25 | -2.82 | +35.22 | -2.81 | +35.23 | -2.82 | +35.18 | -2.78 |

## Figures

| figure | closed form, line model `tone` (block runs of the schematic) | closed form, line model `split` (block runs of the schematic) | transistors (whole-circuit schematic transient) | difference `tone` | difference `split` |
|---|---|---|---|---|---|
| cg_db | 14.46 | 14.47 | 14.40 | +0.06 | +0.06 |
| hrr3_db | 29.43 | 50.38 | 59.43 | -29.99 | -9.05 |
| hrr7_db | 36.39 | 61.40 | 52.12 | -15.74 | +9.27 |
| phase_err_deg | 0.04 | 0.04 | 0.02 | +0.02 | +0.02 |

Worst paths (closed form, `tone`): cg 4, hrr3 3, hrr7 1, phase 3.
Worst paths (closed form, `split`): cg 4, hrr3 0, hrr7 4, phase 3.
Worst paths (transistors): cg 1, hrr3 3, hrr7 4, phase 3.
