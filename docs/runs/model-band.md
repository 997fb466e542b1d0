# The model over the band

Date: 2026-12-21 14:10 UTC. Written by `python3 -m kabir.model --band --corners all --jobs 3 --workdir build/model-band --record docs/runs/model-band.md --reuse` (kabir.model).

Each point: the block runs (blk_taps, blk_switches, blk_hold, blk_edges) at its corner (and mismatch sample) and LO, on the cells and the drawn core's merged extraction, then the real-number model's mixer bench on the parameter file written from them (IF 15 MHz, EMF 20 mV, measured over the fewest whole IF periods that hold whole LO periods: one at 300 MHz as the benches, three at 170, 200, 250 and 350 MHz, so that the LO-rate ripple does not leak into the IF bin; the enable path is not run: the front end starts at once, which no figure here sees). Figures are the model's (worst of the five paths); a failed point is listed with its error.

| corner | sample | LO (MHz) | cg (dB) | HRR3 (dB) | HRR7 (dB) | phase error (deg) | fit error | closed form HRR3 / HRR7 (dB) | CPU-min | status |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | nominal | 170 | 15.09 | 36.45 | 45.00 | 0.010 | 3.6e-04 | 36.47 / 45.00 | 12.7 | ok |
| tt | nominal | 200 | 14.97 | 38.94 | 47.37 | 0.009 | 4.2e-04 | 38.96 / 47.34 | 9.8 | ok |
| tt | nominal | 250 | 14.74 | 42.29 | 50.19 | 0.011 | 5.5e-04 | 42.33 / 50.11 | 7.2 | ok |
| tt | nominal | 300 | 14.46 | 44.92 | 52.04 | 0.022 | 7.2e-04 | 44.97 / 51.95 | 8.8 | ok |
| tt | nominal | 350 | 14.15 | 46.83 | 53.32 | 0.027 | 9.5e-04 | 46.87 / 53.28 | 6.7 | ok |
| ss_cold | nominal | 170 | 14.21 | 39.49 | 47.57 | 0.019 | 3.3e-04 | 39.55 / 47.56 | 11.2 | ok |
| ss_cold | nominal | 200 | 14.07 | 42.08 | 49.66 | 0.023 | 3.9e-04 | 42.10 / 49.60 | 14.4 | ok |
| ss_cold | nominal | 250 | 13.77 | 45.19 | 51.89 | 0.060 | 5.3e-04 | 45.22 / 51.83 | 10.5 | ok |
| ss_cold | nominal | 300 | 13.43 | 45.75 | 52.64 | 0.174 | 7.4e-04 | 45.80 / 52.62 | 12.1 | ok |
| ss_cold | nominal | 350 | 12.98 | 36.61 | 43.04 | 1.088 | 1.0e-03 | 36.80 / 43.20 | 8.4 | ok |
| ss_hot | nominal | 170 | 14.49 | 44.69 | 48.06 | 0.011 | 2.6e-04 | 44.74 / 48.01 | 13.4 | ok |
| ss_hot | nominal | 200 | 14.35 | 45.96 | 48.89 | 0.028 | 3.1e-04 | 45.99 / 48.87 | 13.5 | ok |
| ss_hot | nominal | 250 | 14.07 | 45.99 | 49.84 | 0.047 | 4.6e-04 | 46.02 / 49.84 | 5.8 | ok |
| ss_hot | nominal | 300 | 13.74 | 45.27 | 50.39 | 0.112 | 6.9e-04 | 45.34 / 50.43 | 7.4 | ok |
| ss_hot | nominal | 350 | 13.32 | 36.88 | 45.53 | 0.829 | 9.9e-04 | 36.80 / 45.47 | 7.2 | ok |
| ff_cold | nominal | 170 | 15.09 | 32.22 | 41.37 | 0.010 | 4.0e-04 | 32.22 / 41.41 | 16.0 | ok |
| ff_cold | nominal | 200 | 14.99 | 34.33 | 43.79 | 0.005 | 4.9e-04 | 34.30 / 43.80 | 9.9 | ok |
| ff_cold | nominal | 250 | 14.79 | 37.31 | 47.09 | 0.012 | 6.3e-04 | 37.31 / 47.07 | 12.7 | ok |
| ff_cold | nominal | 300 | 14.55 | 39.80 | 49.72 | 0.013 | 8.0e-04 | 39.83 / 49.68 | 17.3 | ok |
| ff_cold | nominal | 350 | 14.28 | 41.92 | 51.84 | 0.016 | 1.0e-03 | 41.99 / 51.77 | 10.5 | ok |
| ff_hot | nominal | 170 | 15.13 | 34.02 | 42.65 | 0.011 | 3.4e-04 | 34.04 / 42.67 | 16.5 | ok |
| ff_hot | nominal | 200 | 15.04 | 36.44 | 45.08 | 0.011 | 3.9e-04 | 36.44 / 45.06 | 13.4 | ok |
| ff_hot | nominal | 250 | 14.85 | 39.85 | 48.24 | 0.010 | 4.8e-04 | 39.86 / 48.18 | 14.7 | ok |
| ff_hot | nominal | 300 | 14.62 | 42.74 | 50.51 | 0.012 | 6.3e-04 | 42.77 / 50.47 | 13.2 | ok |
| ff_hot | nominal | 350 | 14.36 | 45.06 | 52.10 | 0.021 | 8.3e-04 | 45.09 / 52.06 | 9.3 | ok |

Worst over the 25 finished points: HRR3 32.22 dB, HRR7 41.37 dB, cg 12.98 dB; 0 failed.
