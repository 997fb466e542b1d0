# Per-sample transient of the mismatch bench, tt

Date: 2026-12-21 14:32 UTC. Written by `python3 -m kabir.mismatch --tran` (`make mismatch-tran`).

## What was run

- Netlist: `build/mismatch-tran/signoff/spec/mismatch/tt_sample_1/cells.spice` (the cells of a signoff mismatch run: the leaves in instance order, npath_core as its merged extraction) and `cells/kabir_fold_analog.spice`.
- Header: per seed, as signoff writes a sample's header (the kit's `_mismatch` sections, `.option seed=S`), corner tt; `build/mismatch-tran-2mv/tt_seed<S>/header.spice`.
- In that one folder per seed, on that one header and netlist: the block runs (blk_taps, blk_switches, blk_hold, blk_edges), the closed form and the real-number model on them, which give hrr3_db, hrr7_db and model_hrr3_db as the `mismatch` bench prints them; then blk_tran with two tones back to back (LO+IF from the start, 3LO+IF from 180 ns, 350 ns, from its checked operating point), LO 300 MHz, IF 15 MHz, EMF 2 mV peak, which gives tran_hrr3_db (one IF period 100 ns after the phases start or the tone steps, bin 1, worst path).

## Results

| seed | hrr3_db (closed form) | hrr7_db (closed form) | model_hrr3_db | tran_hrr3_db | tran - closed form (dB) | tran - model (dB) | worst path (cf, model, tran) | tran_cg_db | CPU-min (blocks, tran) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 35.93 | 45.21 | 35.90 | 35.24 | -0.69 | -0.66 | 4, 4, 4 | 14.40 | 3.3, 19.0 |

Run as `python3 -m kabir.mismatch --tran --corner tt --seeds 1 --emf 0.002 --cells build/mismatch-tran/signoff/spec/mismatch/tt_sample_1/cells.spice --workdir build/mismatch-tran-2mv --jobs 1 --record docs/runs/mismatch-tran-2mv.md` (the linear regime of the taps; `make mismatch-tran` runs EMF 20 mV).

The netlist path above is the one `make mismatch-tran` writes (MM_CELLS); the run recorded here took the same cells from a `signoff sim ... mismatch --samples 2` run folder of another name.
