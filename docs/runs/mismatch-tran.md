# Per-sample transient of the mismatch bench, tt

Date: 2026-12-21 07:52 UTC. Written by `python3 -m kabir.mismatch --tran` (`make mismatch-tran`).

## What was run

Folders under build/ named below are work folders, not kept. These runs used the
cells before the LNA's power-down header was added (the mismatch draws of a seed
follow the devices in instance order, so sample i is another chip now).

- Netlist: `build/signoff/mm/after/spec/mismatch/tt_sample_1/cells.spice` (the cells of a signoff mismatch run: the leaves in instance order, npath_core as its merged extraction) and `cells/kabir_fold_analog.spice`.
- Header: per seed, as signoff writes a sample's header (the kit's `_mismatch` sections, `.option seed=S`), corner tt; `build/mm/tran/tt_seed<S>/header.spice`.
- In that one folder per seed, on that one header and netlist: the block runs (blk_taps, blk_switches, blk_hold, blk_edges) and the closed form, which give hrr3_db and hrr7_db as the `mismatch` bench prints them; then blk_tran with two tones back to back (LO+IF from the start, 3LO+IF from 180 ns, 350 ns, from its checked operating point), LO 300 MHz, IF 15 MHz, EMF 20 mV peak, which gives tran_hrr3_db (one IF period 100 ns after the phases start or the tone steps, bin 1, worst path).

## Results

| seed | hrr3_db (closed form) | hrr7_db (closed form) | tran_hrr3_db | tran - closed form (dB) | worst path (cf, tran) | tran_cg_db | CPU-min (blocks, tran) |
|---|---|---|---|---|---|---|---|
| 11 | 35.13 | 43.87 | 37.62 | +2.50 | 4, 4 | 14.17 | 2.5, 13.8 |
| 4 | 38.03 | 46.51 | 40.86 | +2.82 | 4, 0 | 14.49 | 2.1, 18.6 |

## The same sample at EMF 2 mV (`--emf 0.002`, folder `build/mm/tran2mv/tt_seed11`)

The closed form is the mixer's small-signal response; at 20 mV the taps compress
(~0.4 dB, tap B most), which moves the weights and HRR3 (design notes, "The closed
form is linear"). At 2 mV the transient agrees with the closed form on the same chip:

| seed | hrr3_db (closed form) | hrr7_db (closed form) | tran_hrr3_db | tran - closed form (dB) | worst path (cf, tran) | tran_cg_db | CPU-min (blocks, tran) |
|---|---|---|---|---|---|---|---|
| 11 | 35.13 | 43.87 | 35.35 | +0.22 | 4, 4 | 14.55 | 3.2, 17.4 |

Reading: on the worst sample of the last CI run (tt sample 11) the transient gives
HRR3 35.35 dB at 2 mV against the closed form's 35.13 dB (+0.22 dB, same worst path),
and 37.62 dB at the interface's 20 mV (+2.50 dB, same path). Sample 4 at 20 mV:
+2.82 dB, on another path. Every figure is above the 30 dB row.
