# Rejection and gain against the input level; the taps' compression; the IM3 slope

Written by `python3 tools/levels.py` from `signoff sim` runs with the commands of `make levels` (the project's benches, the drawn core's merged extraction in every whole-circuit run): the mixer bench at tt at four EMFs and at ss_hot at -25 dBm (LO 300 MHz, IF 15 MHz, each tone alone at the level given), the frontend bench at every corner, the iip3 bench at tt at two tone levels. Transistors: every leaf its schematic but npath_core, its extraction.

## The whole mixer against the input level (transistors, extracted core)

Per path 0 / 1 / 2 / 3 / 4; worst path in the last column.

| corner | level (dBm) | EMF (mV) | gain (dB) | HRR3 (dB) | HRR7 (dB) | worst gain / HRR3 / HRR7 (dB) |
|---|---|---|---|---|---|---|
| tt | -50.0 | 2.0 | 14.5 / 14.5 / 14.5 / 14.5 / 14.5 | 49.3 / 46.8 / 47.3 / 49.0 / 46.3 | 48.3 / 49.1 / 49.2 / 48.3 / 48.3 | 14.48 / 46.3 / 48.3 |
| tt | -30.0 | 20.0 | 14.1 / 14.1 / 14.1 / 14.1 / 14.1 | 55.4 / 65.2 / 58.6 / 55.9 / 60.5 | 49.0 / 49.9 / 50.0 / 49.0 / 48.9 | 14.11 / 55.4 / 48.9 |
| tt | -25.0 | 35.6 | 13.3 / 13.3 / 13.3 / 13.3 / 13.3 | 36.7 / 37.7 / 37.3 / 37.0 / 37.8 | 51.0 / 52.1 / 52.1 / 51.0 / 50.6 | 13.28 / 36.7 / 50.6 |
| tt | -20.0 | 63.2 | 10.9 / 11.0 / 11.0 / 11.0 / 11.0 | 23.8 / 24.1 / 23.9 / 23.9 / 24.0 | 59.5 / 54.4 / 58.7 / 60.5 / 56.7 | 10.95 / 23.8 / 54.4 |
| ss_hot | -25.0 | 35.6 | 12.2 / 12.2 / 12.1 / 12.2 / 12.2 | 34.9 / 35.6 / 34.6 / 35.3 / 36.1 | 46.3 / 46.3 / 48.1 / 47.5 / 48.7 | 12.15 / 34.6 / 46.3 |

## Each tap's gain change and swing at LO+IF (frontend bench, transistors, switches off)

Gain change against -50 dBm (negative: compression); swing: the larger side's fundamental, mV peak; V_R: the tap's output common mode.

| corner | -30 dBm: A / B / C (dB) | -25 dBm: A / B / C (dB) | LNA -30 / -25 (dB) | swing -30 dBm A / B / C (mV) | swing -25 dBm A / B / C (mV) | V_R (V) |
|---|---|---|---|---|---|---|
| tt | -0.17 / -0.30 / -0.22 | -0.55 / -1.02 / -0.71 | +0.009 / +0.027 | 69 / 121 / 85 | 118 / 199 / 143 | 0.245 |
| ss_cold | -0.33 / -0.61 / -0.42 | -1.04 / -2.14 / -1.39 | +0.019 / +0.061 | 63 / 109 / 77 | 104 / 162 / 122 | 0.155 |
| ss_hot | -0.15 / -0.27 / -0.19 | -0.49 / -0.91 / -0.63 | +0.009 / +0.026 | 68 / 120 / 84 | 117 / 199 / 142 | 0.256 |
| ff_cold | -0.20 / -0.34 / -0.25 | -0.64 / -1.17 / -0.82 | +0.004 / +0.013 | 68 / 118 / 83 | 115 / 192 / 138 | 0.219 |
| ff_hot | -0.18 / -0.38 / -0.24 | -0.60 / -1.23 / -0.79 | +0.009 / +0.025 | 69 / 119 / 84 | 116 / 192 / 140 | 0.345 |

## In-band IM3 slope (iip3 bench, tt, two tones at LO+15 and LO+22.5 MHz, -34.0 and -30.0 dBm per tone)

| path | fundamental slope (dB/dB) | IM3 slope (dB/dB) | IIP3 at the low level (dBm) | IIP3 at the high level (dBm) |
|---|---|---|---|---|
| 0 | 0.83 | 2.86 | -16.80 | -16.88 |
| 1 | 0.83 | 2.90 | -16.77 | -16.91 |
| 2 | 0.83 | 2.91 | -16.72 | -16.89 |
| 3 | 0.83 | 2.91 | -16.73 | -16.88 |
| 4 | 0.83 | 2.88 | -16.79 | -16.89 |
