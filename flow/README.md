# seq through the kit's stock OpenROAD flow

`python3 flow/run.py` (from the project root; `make flow`; signoff's bench `flow`) lays
out the sequencer with the stock OpenROAD-flow-scripts on the ihp-sg13g2 platform and
times the routed block at the slow and fast corners with the specification's 5% derate.

| file | what it is |
|---|---|
| `flow/seq/config.mk` | the ORFS design configuration (corners, floorplan, tracks, clock tree, fill) |
| `flow/seq/constraint.sdc` | clk50 at 20 ns, port budgets, the 5% derate |
| `flow/seq/make_tracks.tcl`, `flow/seq/fastroute.tcl` | tracks on the cells' grid; the global router's 0.3 layer adjustment |
| `flow/sta.tcl` | one corner's timing of the routed block (openroad) |
| `flow/run.py` | runs both and prints the figures; its parsing is tested in `tests/test_flow.py` |

## What it lays out

The gate netlist that the project simulates: the `seq` subcircuit of signoff's
`$SIGNOFF_NETLIST` (outside signoff, `build/seq/seq.spice` from `make seq`), written as
structural Verilog (`seq_netlist.v`) with pin order from the netlist's own
cell subcircuits and pin directions from the kit's cell LEF. ORFS starts from it
(`SYNTH_NETLIST_FILES`) in place of its own synthesis, so the layout and its slacks are
of the circuit that the other benches judge, faults included. All flow output is under
`build/flow/`: `build/flow/main/` for `make flow`, and a folder named after signoff's
run folder for each signoff run (a fault's run never shares one with the main run).
Each run first removes its folder's previous results, logs and reports.

## Timing

Each corner is timed in its own openroad session: that corner's kit Liberty
(`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`, slow_1p08V_125C or
fast_1p32V_m40C), `6_final.odb`, `flow/seq/constraint.sdc`, clocks propagated, the
flow's `6_final.spef` (OpenRCX, the platform's one rule set), and
`set_timing_derate -early 0.95 -late 1.05`. Setup covers recovery and clock-gating
setup; hold covers removal and clock-gating hold. A run fails, printing no figure, if
the flow fails, a report or log line is missing or garbled, check_setup warns (an
unclocked or unconstrained path), a driver is left unannotated by the SPEF, a slew,
load or fanout is past the Liberty's limit, or a slack is not a finite number. The
DRC count is the detailed route's report (`5_route_drc.rpt`, one `violation type:`
entry each), which must agree with the route log's last `Number of violations`.

Constraints: clk50 at 50 MHz, 0.2 ns setup and 0.05 ns hold uncertainty; en and
rst_n asynchronous, each bounded to 5 ns from the port (clock latency aside, no hold
check; a release of rst_n near an edge can only leave the synchroniser's first flop
undecided, and the clock gate, closed in reset, holds the state flops); outputs settled within
10 ns of the clock (the analog blocks sample them asynchronously, clk_en through the
phase generator's own synchroniser); inputs driven by sg13g2_buf_4, outputs loaded
with 10 fF.

## Figures (run of 2026-12-21, `signoff sim build/dev/flow.toml flow --corner tt`)

| figure | slow | fast | bench figure | limit |
|---|---|---|---|---|
| DRC violations after detailed routing | | | 0 | max 0 |
| worst setup slack, ns | 4.1495 | 4.6478 | 4.1495 | min 0 |
| worst hold slack, ns | 0.3265 | 0.1046 | 0.1046 | min 0 |

The worst setup path is rst_n's recovery at the state flops against its 5 ns bound;
at the slow corner the outputs have 8.7 ns to spare, flop-to-flop paths 18.4 ns and
the clock gate's enable 18.5 ns. The worst hold path is en_sync into
ring_load_n at the fast corner, across the clock gate's branch of the tree (the tree
builder put three delay buffers on the ungated branch to balance it; hold repair added
two sg13g2_dlygate4sd3_1).

Layout: 93.9 x 93.9 um die, 58.9 um core (the platform's power grid needs a core wider
than ~54 um), 51 cells: the netlist's 31, 6 port buffers, 12 clock buffers, 2 hold
delays; fillers sg13g2_fill_1/2 only. Routed on Metal2-Metal5 in 3 detailed-route
iterations (25, 2, 0 violations).

![routed seq](seq/layout.png)

(`seq/layout.png`: the stock flow's own picture of the routed block, `final_all.webp.png`
of `make flow`, scaled by `python3 tools/plots.py flow`.)

Cost: one run is 1.8-2.5 minutes wall, ~2 CPU-minutes (the flow on one thread, then
two one-thread timing sessions of ~3 s each): 113 s wall under signoff, 151 s wall
alone on the shared machine.
