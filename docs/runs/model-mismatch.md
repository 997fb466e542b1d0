# The model over mismatch samples

Date: 2026-12-21 14:22 UTC. Written by `python3 -m kabir.model --mismatch --corners tt --los 300e6 --seeds 1-24 --jobs 4 --workdir build/model-mismatch --record docs/runs/model-mismatch.md` (kabir.model).

Each point: the block runs (blk_taps, blk_switches, blk_hold, blk_edges) at its corner (and mismatch sample) and LO, on the cells and the drawn core's merged extraction, then the real-number model's mixer bench on the parameter file written from them (IF 15 MHz, EMF 20 mV; the enable path is not run: the front end starts at once, which no figure here sees). Figures are the model's (worst of the five paths); a failed point is listed with its error.

| corner | sample | LO (MHz) | cg (dB) | HRR3 (dB) | HRR7 (dB) | phase error (deg) | fit error | closed form HRR3 / HRR7 (dB) | CPU-min | status |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 300 | 14.39 | 35.90 | 45.20 | 0.176 | 7.2e-04 | 35.93 / 45.21 | 13.0 | ok |
| tt | 2 | 300 | 14.31 | 40.80 | 47.44 | 0.293 | 7.2e-04 | 40.95 / 47.70 | 9.3 | ok |
| tt | 3 | 300 | 14.58 | 39.95 | 44.89 | 0.313 | 7.2e-04 | 39.84 / 44.85 | 11.1 | ok |
| tt | 4 | 300 | 14.57 | 42.48 | 49.91 | 0.091 | 7.1e-04 | 42.48 / 49.93 | 7.5 | ok |
| tt | 5 | 300 | 14.38 | 37.98 | 44.28 | 0.519 | 7.2e-04 | 38.16 / 44.43 | 7.3 | ok |
| tt | 6 | 300 | 14.57 | 41.47 | 51.31 | 0.513 | 7.1e-04 | 41.41 / 51.20 | 10.9 | ok |
| tt | 7 | 300 | 14.56 | 37.28 | 46.89 | 0.456 | 7.2e-04 | 37.30 / 46.91 | 12.6 | ok |
| tt | 8 | 300 | 14.29 | 43.10 | 52.06 | 0.391 | 7.2e-04 | 43.22 / 52.05 | 9.1 | ok |
| tt | 9 | 300 | 14.27 | 39.56 | 45.11 | 0.238 | 7.2e-04 | 39.79 / 45.29 | 12.4 | ok |
| tt | 10 | 300 | 14.61 | 37.50 | 44.95 | 0.705 | 7.2e-04 | 37.50 / 44.92 | 8.8 | ok |
| tt | 11 | 300 | 14.56 | 43.58 | 49.62 | 0.602 | 7.2e-04 | 43.79 / 49.74 | 10.6 | ok |
| tt | 12 | 300 | 14.40 | 39.88 | 46.53 | 0.196 | 7.3e-04 | 39.92 / 46.47 | 12.5 | ok |
| tt | 13 | 300 | 14.43 | 38.69 | 46.72 | 0.398 | 7.2e-04 | 38.67 / 46.76 | 13.1 | ok |
| tt | 14 | 300 | 14.51 | 40.37 | 47.70 | 0.138 | 7.2e-04 | 40.36 / 47.70 | 11.4 | ok |
| tt | 15 | 300 | 14.28 | 43.36 | 47.21 | 0.492 | 7.2e-04 | 43.33 / 47.23 | 9.5 | ok |
| tt | 16 | 300 | 14.58 | 43.96 | 49.56 | 0.402 | 7.1e-04 | 44.21 / 49.70 | 13.4 | ok |
| tt | 17 | 300 | 14.58 | 37.93 | 44.35 | 0.734 | 7.2e-04 | 38.01 / 44.41 | 13.4 | ok |
| tt | 18 | 300 | 14.37 | 38.68 | 45.67 | 0.385 | 7.2e-04 | 38.63 / 45.60 | 11.0 | ok |
| tt | 19 | 300 | 14.25 | 45.64 | 52.03 | 0.347 | 7.2e-04 | 45.81 / 52.08 | 9.2 | ok |
| tt | 20 | 300 | 14.07 | 43.28 | 48.78 | 0.167 | 7.3e-04 | 43.44 / 48.96 | 12.8 | ok |
| tt | 21 | 300 | 14.51 | 35.79 | 45.45 | 0.377 | 7.2e-04 | 35.85 / 45.37 | 12.7 | ok |
| tt | 22 | 300 | 14.45 | 39.50 | 44.94 | 0.560 | 7.2e-04 | 39.63 / 45.04 | 11.2 | ok |
| tt | 23 | 300 | 14.55 | 42.46 | 50.09 | 0.264 | 7.1e-04 | 42.56 / 50.23 | 13.1 | ok |
| tt | 24 | 300 | 14.50 | 36.00 | 44.73 | 0.178 | 7.2e-04 | 36.04 / 44.72 | 13.3 | ok |

Worst over the 24 finished points: HRR3 35.79 dB, HRR7 44.28 dB, cg 14.07 dB; 0 failed.
