# Design notes

A short note for each design failure met, with its cause and fix, block by block.
Figures name the run that made them and whether they come from the model (closed
form), the schematic or an extracted layout.

## Whole circuit and simulation

- **Transient cost.** The first timing runs showed sg13_lv PSP devices at ~12 us of
  CPU per device evaluation in ngspice 45 (one thread): a 100-transistor chain took
  2.6 ms per Newton iteration. The switch core alone with ideal tap sources and
  phases (530 ns, `method=gear reltol=1e-4`, step at most 10 ps) took 403 s.
  Cause: the step limit of 10 ps forced 104,665 time points. Fix, used by every
  whole-circuit bench: `method=gear reltol=1e-3`, KLU, step limit 50 ps: 53,952
  points, 223 s, HRR3 39.09 dB against 39.23 dB and HRR7 48.54 against 47.65 dB
  (trapezoidal with the same limits: 183 s, 38.96 and 48.64 dB; schematic core,
  ideal sources; runs outside the project, not kept).
- **CI over its budget again, with the model and logic work.** The CI run of 4ab1714
  took 98.6 minutes (docs/ci-time.md). Causes, from its spans: late_clk5, the first
  project row, started 52 minutes in behind the locked rows' runs and ended the rows
  at 83.5 minutes; the faults ran after the rows, and signoff reran the tap-C fault's
  row (`model_hrr3`, five corners) two runs at a time: 9.6 minutes; the Python tests
  ran before signoff: 3.8 minutes. Fixes: the fault aims at `model_hrr3_tt`, the
  model's HRR3 at typical alone (2.95 minutes measured with `--only faults` in that
  clone); the tests run beside signoff (`make -j2 check`); the iip3 bench (31 CPU-min)
  and three powerdown corners had already left CI. Measured after the flow's fix
  ("Sequencer flow"): 76.5 minutes, the run of bf34ea5 in a clean clone (73.8, cf889c2).
- **CI over its 90-minute budget.** The CI run of 828f54d took 98.6 minutes and the
  landing run 100.8 (docs/ci-time.md). Causes and fixes, each measured: the enable
  bench ran to 480 ns where its envelope is flat from ~250 ns (cut at 360 ns, the
  CI run's raw files give the same settle times within 0.1 ns at every corner);
  the noise bench spent 14 CPU-min failing its operating point at ss_cold (fixed,
  see "Noise estimate"); and the mode-change and power-down benches use the
  trapezoidal method. The mixer bench with `method=trap` and otherwise the same
  options (extracted core, `signoff sim` of a copy of benches/mixer.sp, build/trap/,
  not kept) took 34,677 time points at ss_hot against gear's 43,703 in the CI run,
  and 38.8 against 49.7 CPU-min at tt, with HRR3 55.62 / 39.09 dB at tt / ss_hot
  against gear's 55.09 / 39.95, HRR7 48.85 / 45.02 against 48.89 / 45.20, gain
  within 0.02 dB. The HRR benches (mixer, iip3) keep gear: neither method is the
  reference, and ~0.9 dB moved at ss_hot. enable (an envelope to 1 dB) takes trap:
  settle times within 0.8 ns of gear's at every corner, 15-22 against 24-36
  CPU-min (`signoff sim ... enable`, each corner, build/signoff/pv_enable_*, not
  kept). late_clk5 keeps gear: with trap and its 1 ns step limit it stopped at
  0.46 ns at ff_hot ('Timestep too small', node clk50). powerdown keeps gear: trap
  took as long (6-7 CPU-min) and read 2.71 against 2.37 uA at tt. The fast corners take ~55%
  more time points than the slow ones (69,154 at ff_cold against 43,703 at ss_hot,
  about 113 per ns through every clk5 period, steps of ~9 ps even between edges),
  so the ff mixer runs (~62 CPU-min) set the floor of the whole run. The late_clk5
  bench, which signoff starts only after every locked row's run, set the end of the
  whole run: it now ends 200 ns after clk5 starts, not 285 ns (24.3 against 30.0
  CPU-min at ff_hot; settle 8.26 ns, phase error 0.088 deg, `signoff sim` at
  ff_hot with the LNA header of "Power-down (R3)", extracted core); it measures a
  settle of up to ~180 ns, where the design's is 8 ns. With these, the whole CI run
  of a513133 took 82.4 minutes wall (docs/ci-time.md).

- **Co-simulating the sequencer gained nothing (R13).** The sequencer's gate netlist
  (`build/seq/seq_netlist.v` on the kit's cell Verilog, Icarus with -gno-specify)
  ran in ngspice through d_cosim, with adc_bridge inputs at vdd/2, dac_bridge
  outputs at the corner's vdd and 2.7 kohm (the Q drive of sg13g2_dfrbp_1) into the
  analog pins; its timing matched the cells' (bias_en 63.7 ns, ARM 143.7 ns, RUN
  163.7 ns after en at 5 ns, in a sequencer-only deck). On 120 ns of the enable
  bench at tt (schematic, machine loaded with seven other ngspice runs) it took
  218.6 s against 220.0 s with the cells' transistors: each time point cost 39%
  less, but there were 64% more of them (9,255 against 5,643). Cause: any
  event-driven XSPICE instance changes ngspice's time-step control; in a 300 ns deck
  of sources, resistors and capacitors alone, one adc_bridge, one dac_bridge, or
  a d_source with a d_buffer (no analog tie at all) each raised the time points
  from 13,698 to 21,707, whatever the options tried (gear or trap, maxord 2,
  minbreak, trtol); the extra points crowd the first steps after every clk5 and
  clk50 edge (scratch decks, not kept). So the long benches keep the sequencer's
  transistors, which cost the same and keep its real edges and supply current; the
  full whole-circuit enable bench at tt took 28.0 CPU-minutes co-simulated, as it
  did on the transistors in the first run (29.9). Not fixed: the cost per device
  evaluation (see above), which is the floor of every whole-circuit run.

- **A clean machine failed the set-up (R22).** `make -j4 setup` started
  `layout/npath_core.py` beside `pip install -r requirements.txt`; on a Python without
  gdstk it stopped with "ModuleNotFoundError: No module named 'gdstk'" (seen in this
  machine's fresh tree, 2026-12-22, `make -j4 setup`: exit 2). Cause: only `layout`
  named the install; the GDS rule itself did not. Fix: every rule that runs the
  project's Python waits for the install (order-only `| build/.deps`); shown by a
  whole `.ci/run` in a clean clone with a fresh virtual environment first on PATH
  (docs/ci-time.md).
- **The enable bench repeated the mixer's start (R24).** Both ran the same circuit,
  clocks, tone and en edge for the first 360 ns: 87 of the run's 510 CPU-minutes. The
  locked enable row now reads the mixer run's `settle_ns` (kabir.post: the final value
  over the last 20 ns of the LO+IF tone, 330-350 ns); at tt -30 dBm it reads 167.6 ns,
  as the enable bench did (167.6 ns in the CI run of cf889c2) (`make levels`).
- **The enable figure broke the analog-level transient's post.** With `settle_ns` in
  `kabir.post.mixer`, kabir.blocks.tran_figures (the cross-checks' transistor side,
  `make perturb`) stopped on "missing vector 'en'": benches/blk_tran.sp starts from an
  operating point and has no en (seen on a copy's ss_cold run, 2026-12-22; CI does not
  run it). Fix: `mixer(..., enable=False)` for that run, which has no start to time;
  test `test_transient_figures_without_en`.

- **The frontend bench's operating point needed ngspice's transient fallback.** At
  reltol 1e-4 gmin and source stepping failed at every corner and the transient
  operating point stood in (signoff's note on the CI run of ea72d8c). Cause: the
  tighter tolerance, not the circuit (the taps bench, the same circuit at the default
  tolerance, converges). Fix: the default reltol 1e-3 with the 10 ps step cap; the
  operating point converges at every corner and the figures agree within 0.001 dB
  (`signoff sim` of the bench at each corner; the CI run of 6e43669).

## npath_core

- **Hold order (R6), first core run.** The core with ideal, equal-impedance tap
  sources (weights 1:1.618:1, 400 ohm each, no compensation) gave HRR3 39.2 dB and
  HRR7 47.6 dB (schematic core, ideal sources), against the closed form's 39.2 and
  47.0 dB for the same a = 0.12: the charged (not sampled) hold capacitor weights
  tap C below tap A. Fix: the A/C load compensation of the taps (see taps).

## Drawn core (layout/npath_core.py)

- **PCell GDS came out empty.** The KLayout script made the PCell variant without
  placing it, so the written layout held no cell. Fix: place it in a top cell and
  take the PCell's own cell from that.
- **Metal2 pads under the minimum area.** The shield via stacks had 0.29 x 0.29 um
  Metal2 pads (0.084 um^2 against 0.144 um^2, M2.d, 29 errors). Fix: 0.3 x 0.5 um.
- **The core bench's operating point failed.** The paths that stay off floated, and
  rshunt at 1e12 ohm did not converge (ngspice fell back to a transient op). Fix:
  100 Mohm from each baseband pin to the taps' common mode in the bench.
- **Fingers merged into summed w and ng are not the fingers.** The kit's PSP takes an
  ng-finger device's junction perimeters differently: a 4-finger switch's drain node
  came out at 4.88 fF against 6.37 fF as separate fingers, and gate edges moved 14 ps
  early (core alone, tt). Fix: tools/merge_fingers.py writes each group of k
  parallel fingers as m = k with each finger's w and ng and the mean junction areas,
  which is exact (node capacitances within 1e-4, baseband within 0.5 nV over 40 ns)
  and runs 4.8-5.4x faster than the 478 separate fingers.
- **Bus lines coupled to their neighbours.** At 1 um pitch without shields, adjacent
  lines of different taps coupled by ~20 fF and consecutive gate lines by ~18 fF (and
  g0, g9 have one neighbour each). Fix: a vss shield beside every bus line: tap to tap
  <= 2.7 fF, gate to gate <= 2.1 fF (extraction).
- **Line loads depended on the line's place in the bus.** Straps ended at their own
  line: tap loads ran from 105.9 fF (ap) to 95.9 fF (cn). Fix: every strap crosses
  its whole bus: taps 77.0-78.0 fF, gates 69.6-73.8 fF.
- **Wiring well above the estimates (open).** Extracted: tap lines 77-78 fF
  (estimate 23), gate lines 70-74 fF (15), baseband nets 83-88 fF (9). The drivers
  were sized for ~110 fF of gate line; the whole-circuit benches now run on this
  extraction, and the README's figures say what it gives.
- **Hold fraction a off at the slow corners (open).** The core bench gives a = 0.079
  at ss_cold and 0.083 at ss_hot (0.109 tt) against 0.12 +- 25% (R6; extracted core).
  Cause (docs/runs/hold-attempts.md, schematic runs and a linearised copy of the
  bench): a = T_slot / (2 (R_s + R_on) C_d), and over the corners cap_cmim's +-10%
  moves C_d by x1.19 and R_s + R_on moves by x1.39, a spread of 1.65 against the
  window's 1.67; R_on is 269 ohm at ss_cold, not the 199 ohm the sizing took from
  the switch table (one 10 um finger at ss_hot): the core's 2.5 um fingers add 31%
  at ss_cold. No kit resistor tracks the other way. Attempts 2 (switches 20 um in
  5 um fingers, hold halves 29.3 um, drivers x1.5: a 0.101-0.142, schematic) and 3
  (30 um: 0.103-0.138) meet the row; neither is landed, as each needs the core
  redrawn and adds to two rows that already miss (power-down +0.5 / +1.0 uA at
  ff_hot, even/odd width +5 / +14 ps at ss_hot). With the taps' rppd as the source
  instead of the bench's ideal 400 ohm, the spread is 1.92 for the committed core
  and 1.66 for attempt 2. Pending `hold_a`, attempts 1-3.

## Closed form

- **Two real factors cannot null two complex residues.** The A/C load compensation
  has two real unknowns (k_a, k_c) and the HRR3 and HRR7 residues are two complex
  numbers. Least squares at the nominal network (a = 0.121) gives k_a = 0.912,
  k_c = 1.128, HRR3 58.9 dB and HRR7 52.6 dB (closed form, `python3 -m
  kabir.closedform`), not the > 60 dB a single null reaches; over +-25% of a and of
  the line capacitance both stay >= 48.6 dB. The factors are larger than the
  architecture's ~4% because the tap's output resistance scales with its load, so
  the effective weights move only about -2% and +3%. Kept: least squares; the test
  that asks for > 60 dB at nominal stays in as a listed miss.

## bias

- **Core wired as a loop with no diode.** First run: MP1's drain on MN2 but its gate
  on pb, so the PMOS side had no diode; the injector held nb at 0.29 V with 15 uA
  and IREF read 0.07 nA (schematic, tt). Fix: MP1 is the diode on MN2's side
  (pb = MP1 drain = gate).
- **NMOS outputs 4-10 % high.** With 0.5/2 um NMOS units at gm/ID ~14, i_tu and i_tc
  read 4 % (tt) to 10 % (ff_cold) above twice IREF: MN3's VDS is its VGS (0.35 V), the
  output legs sit at the taps' diode level (0.6-0.8 V), and DIBL at that inversion
  level is strong (schematic, diode loads). Fix: 0.25/4 um units (gm/ID 7.6) and a
  wide-swing cascode on MN3 and on each NMOS output, biased by MNB: i_tu within
  0.0-3.6 % of 2 IREF over the five corners (schematic, in the taps bench circuit).
- **A fixed design value for IREF cannot hold.** The constant-gm current is
  ~nUt ln(K)/RS: 15.1 uA at ss_cold to 36.8 uA at ff_hot for 24.7 uA at tt (startup
  bench, schematic), so a +-10 % row against one number fails by design, not by a
  start-up fault. The bench's design value is the solution of the loop's own
  equation, VGS1(I) = VGS2(I) + I RS, on a copy of the core (bias_bm) at the same
  corner with MN2's drain at the running pb: the error is then what R7 asks about
  (a start-up that does not let go, a wrong state, mirror error): +1.1 to +3.2 %.
- **Start-up bench took 11 min.** `tran 0.2n 26.6u` forced a 0.2 ns step limit
  (133,000 points) on a deck with the 60 switches and 20 drivers of npath_core.
  Fix: 1 ns step limit, the tap lines loaded by 150 fF each instead of the core
  (the core does nothing in a start-up), the power-down at 21 us: 54 s per corner.
- **Bench figures lost after the design-value sweep.** The `dc` sweep opens a new
  plot, so the tran figures echoed after it printed empty. Fix: echo them before
  the sweep.

## lna

- **Port left unconnected.** The CG diode node was named vcg in the subcircuit,
  not i_cg, so the LNA ran unbiased (lp = vdd, gain -41 dB). Fix: the diodes sit on
  the ports.
- **CS replica off by 17 %.** MCSR was one 1.75 um finger against MCS's 3.5 um
  fingers; MCS drew 1.87 mA for 1.6 mA. Fix: replica and device share the finger
  width (every mirror in the block does).
- **A source resistor took a quarter of the input conductance.** With the CG's DC
  path a 208 ohm rppd (rf_in at 0.25 V), 4.8 mS of the 20 mS input conductance
  went into it, not into the CG, and the differential gain was 16.4 dB at 315 MHz
  (schematic, tt, taps load). Fix: an NMOS current sink (MSK, L 0.26 um, gds 1.3 mS)
  biased from i_cg, with the CG gate set by a replica stack (MCGR on RXR, fed by a
  PMOS copy of i_cg) so rf_in still sits at a known I x R level.
- **Load resistance capped by the DC drop.** The CG's gain is gm R and the drop
  I R, so with rf_in + VDS(min) fixed the loads stopped at 380-420 ohm and
  17.4-18.3 dB.
  Fix: PMOS bleeders (5 and 6 x the replica current) carry part of the CG and CS
  currents; the loads are 650 and 950 ohm: 19.7 dB at tt.
- **Output resistance of L 0.13 um devices.** MCG's gds (1.3 mS at 1.2 mA) raised
  the input resistance to 68 ohm (the CG's input conductance is
  (gm+gmb+gds)/(1+gds R_lp)) and loaded lp; MCS at L 0.13 um held ln ~0.6 dB below
  lp. Fix: L 0.18 um for MCG and MCS (1.3x the output resistance per current):
  55 ohm, lp and ln within 0.3 dB at tt.
- **Headroom at ff_hot.** The constant-gm current's I x R rises 34 % at ff_hot: rf_in
  went to 0.39 V and the CG's VDS to 0.17 V, lp gain 11.9 dB. Fix: RXR 1.67 to
  1.5 kohm and a 5x (not 4x) bleeder: CG VDS >= 0.39 V at every corner, 20.0 dB at
  ff_hot.
- **Enable slowed by the decoupling capacitors.** Every bias node of the LNA is
  charged by a 50 uA current: with 4 pF on i_cg, 2 pF on i_cs and a 4 pF CS
  coupling capacitor the LNA+taps RF gain reached 1 dB of its final value 116 ns
  after bias_en at tt and 180 ns at ss_cold (scratch transient, 315 MHz tone).
  Fix: 2 pF, 1 pF and 3 pF (RB 1.5 kohm): 98 ns and 148 ns, gain -0.2 dB.
- **Power-down leakage.** 2.5 uA at ff_hot (MSK 1.0, MCS 0.8, MPD/MP2 0.7 uA):
  the block had no enable of its own; its gates are at 0 V. Fixed by a header (see
  "Power-down (R3)", attempt 2).

## taps

- **Unit tap below budget: +3.4 dB, not +6 dB (open).** gain_A = (gm/ID) x (8/13) x
  CM less the units' output resistance (gm/gds ~16 at L 0.13 um: -17 %) and the
  coupling divider (-10 %). CM <= 0.3 V at ss_hot (0.26 V there for 0.25 V at tt)
  and 4.8 mW at tt fix the current; R0 = 400 ohm then fixes gm/ID at ~13.5. Wider
  units (gm/ID 16-18) add input capacitance that the LNA loses one for one: rf_in
  to tap A stayed at 23.2-23.7 dB for WU = 11 to 18 um; L 0.15 and 0.18 um lost
  0.3 and 0.8 dB (schematic, tt). A load of ~440 ohm would give +0.8 dB with the
  common mode at 0.29 V at ss_hot; it moves the switched network's time constant
  (R_load + R_on, hence a), so it is not made in the taps alone.
- **Miller term made B's divider lower than A's.** With the coupling capacitors in
  proportion to the units (8:13:8), B's per-unit input capacitance was 1.23x A's
  (its gate-to-drain gain is 1.69x and the overlap Cgd is 0.39 of 1.16 fF/um), so
  its divider read 0.879 for A's 0.899 and B/A 1.654 for 1.693. Fix: CC_X =
  nX CU (1 + 0.34 (G_X - 1)) with G_X each tap's gain in units of the k = 1 tap:
  B/A 1.6917 and C/A 1.0826 at tt (1.6927 and 1.0833 designed), flat to 1.6886
  and 1.0669 at 2115 MHz.
- **Cross-coupled neutralisation tried, not kept.** Neutralising capacitors (PMOS
  0.5 W from each gate to the opposite output, with dummies on A and C) equalised
  the dividers with CC in plain proportion and the taps' output capacitance (A 174,
  B 168 fF, tap alone, 315 MHz), but B/A then drifted with frequency (1.694, 1.688,
  1.674 at 315, 915, 2115 MHz, B-A phase -0.5 deg at 915 MHz) and the output pole
  fell (tap A -1.6 dB at 2115 MHz). Without it the taps' transfer ratios are flat
  and B's output impedance shows ~70 fF more capacitance than A's at 315 MHz
  (tap alone: A 138, B 211, C 132 fF; falling to 97, 102, 90 fF at 2115 MHz):
  feedback from the output through Cgd to a gate that the LNA drives, which grows
  with gm Cgd, i.e. with the square of the signal units. The closed form takes each
  tap's own output impedance from the taps bench.
- **Input-bias divider drew current in power-down.** A 70 k / 10 k rppd divider
  from vdd set vbp: 16.5 uA at ff_hot with the block off. Fix: vbp from a copy of
  the i_tu mirror into an rppd (stops with i_tu): 0.24 uA of leakage at ff_hot.
- **vbp could not source the coupling capacitors' charge.** After bias_en, lp and
  ln fall from vdd to 0.85 and 0.57 V and the six coupling capacitors (11.6 pF)
  pull their gates down; a 12.5 uA vbp source took 560 ns to bring them back to
  2 % (scratch transient, tt). Fix: 125 uA into 1.08 kohm: the gates follow lp
  and ln, 145 ns to 2 % at tt.
- **R6 factors and finger counts.** The widths follow ka, kc; the finger counts
  do not (ngspice needs integers). At ka = 0.912, kc = 1.128 with the counts of
  0.96/1.04 the common modes spread 1.8-2.7 mV (finger width); with the counts
  set by round(4 (13/k - 8)) and round(100/k) they spread 0.05-0.4 mV (taps bench,
  tt, ss_hot, ff_hot). Edit the counts with the factors.

## Block runs and cross-check (kabir/blocks.py, tools/crosscheck.py)

- **A tap line is not one R and one C.** The first line model took each tap line's
  R_th and C_line from its admittance at LO+IF. Against a 590 ns transient of the
  analog level with ideal non-overlapping phases (schematic, tt, kA 0.96, kC 1.04:
  HRR3 43.85 dB, HRR7 51.66 dB), the closed form on those block runs gave 28.4 and
  36.4 dB. Cause: each signal device's Cgd ties its line to its gate, which the
  coupling capacitors tie to lp/ln, shared by all three taps: tap B's line shows
  0.93 pF at IF, 0.30 pF at 315 MHz, 0.17 pF at 30 GHz, and the lines couple to each
  other by ~4% at 315 MHz, which independent lines cannot represent. Fix (default
  "split" line model): R_th from the admittance at IF, C_line at 100 x LO: 44.6 and
  57.0 dB against the same transient. Still open: HRR7 5 dB apart, and the split
  figure moves with the high frequency chosen (38 dB at 2.1 GHz, 44.4 at 30 GHz); a
  closed form with the lp/ln coupling would remove the choice.
- **Drivers stretch every gate pulse.** With ideal non-overlapping phases at the
  inputs of `npath_drv` (first sizes Wn 1.5/6 um), each gate fell ~13 ps late against
  its rise, so neighbouring gates overlapped by ~13 ps at vdd/2. Fix: the drivers
  were resized with phasegen for no overlap at the gates (see phasegen).
- **Whole-circuit benches did not start.** `tran 50p {tstop} 0 50p` inside `.control`
  is rejected by ngspice 45 ("TSTOP is invalid": braces are not expanded there). Fix:
  the stop times are written as numbers.
- **Block runs failed their operating point at ss_cold [R21].** With every switch
  off, the ten baseband pins had no DC path but the off switches' leakage: the Newton
  solution went NaN, gmin and source stepping failed, then 'timestep too small' at
  clk5 and bias_en (the hold deck, whose pins are driven, converged). Fix: every
  block deck carries the next stage's input bias, 1 Gohm from each pin to 0.25 V
  (1 nS, nothing at IF), and a defined start (bias on, ring loaded, clock gate
  closed, clk5 low, gear, the operating point checked: every phase and gate net low)
  before the clocks start: all block runs finish at the five corners (`make
  blocks-corners`, 175-276 CPU-s per corner).
- **The closed form is linear; the -30 dBm transient is not [R10].** On block runs at
  tt (six-port front end, sidebands |m| <= 80, conversion matrix) the closed form
  gives HRR3 43.5 dB, HRR7 54.5 dB, cg 14.69 dB with the same residue on every path;
  the transient of the same netlist (analog level, snapshot of the first-cut cells)
  at EMF 20 mV gives 60.1 / 51.9 / 14.40 dB, and at EMF 2 mV HRR3 44.8-45.2 dB on
  every path and cg 14.77 dB. Cause: the taps compress ~0.4 dB at -30 dBm, tap B
  (1.78x the swing) more than A and C, which moves the weights by ~1.5% and at that
  level happens to null HRR3. So kA = 0.912, kC = 1.128, taken from large-signal
  transients, null HRR3 only near -30 dBm; small-signal HRR3 is ~45 dB. The solver
  itself matches the per-slot exponentials with coupled RC lines within 0.05 dB
  (tests/test_closedform.py).
- **A tap's load is not its gain.** Lowering tap A's load by 2% lowered its open-line
  voltage by 1.4% but left its Norton current unchanged: the transient's HRR3 moved
  only 60.1 -> 55.9 dB. The gain perturbation of the cross-check therefore narrows
  the signal devices (-0.9% of open-line gain at tt: the tail current is fixed, so gm
  falls less than the width).
- **Strong p-n coupling inside each tap.** The six-port shows Y_pn ~ -0.34 mS against
  Y_pp ~ 3.1 mS, through the shared tail; with the diagonal of Y alone the closed form
  gives HRR3 51.0 dB against 43.6 dB with the full matrix.
- **Perturbation patch lost its anchor.** The drawn core's schematic dropped its
  estimated wire capacitors, which the +3 ps edge patch edited; it now adds
  `Cpert_g3 g3 vss 20f` beside driver Xd3.
- **A vector made in .control vanishes.** A `let` vector made after an analysis is not
  found once the next analysis changes the current plot ('no such variable'). Fix:
  make sweep limits in the `const` plot before the `op`, or use `set` variables.

- **Edge runs were two thirds of a mismatch sample.** blk_edges ran 21.7 ns (two
  measured LO periods after two of start-up) with the sparse solver, reltol 1e-4 and
  a 10 ps cap: ~4000 time points, 2.76 of 4.20 CPU-min per sample at tt. The steps
  are set by the truncation error (median 5.5 ps), not the cap; reltol sets the edge
  accuracy: 3e-4 moved edges by up to 0.3 ps, 1e-3 by 1 ps (HRR3 0.06 dB, HRR7 0.1 dB
  on one sample), so neither was kept. KLU alone saved ~4% at equal load. Edges
  repeat from period to period within 0.12-0.19 ps where the steps land differently,
  0.003 ps where they land alike, and the first period after the start differs from
  the next by 0.08 ps. Fix: one period measured after one to settle, the run ending
  half a period later (16.7 ns), KLU: 25% fewer points, 0.72x the CPU, edges within
  0.1 ps, HRR3 and HRR7 within 0.05 dB on seeds 1-4 at tt (`signoff sim` of the
  mismatch bench before and after, closed form on block runs). Not run at the other
  corners.
- **The per-sample transient at 20 mV is 2.5-2.8 dB above the closed form.** tt
  sample 11 (the CI run's worst, closed form 35.13 dB): transient 37.62 dB at 20 mV,
  35.35 at 2 mV, worst path 4 in all three; sample 4: 40.86 against 38.03 at 20 mV
  (path 0 against 4). Cause: the taps compress at -30 dBm ("The closed form is
  linear" above). The closed form matches the transistors in the linear regime on the
  same chip (docs/runs/mismatch-tran.md, `make mismatch-tran`, extracted core).

## taps: the A/C compensation value (R6)

- **First value too small.** The taps started at kA = 0.96, kC = 1.04 (the
  architecture's "~4%"). The front end and core with ideal non-overlapping phases
  (schematic transient, tt) gave HRR3 44.8 dB and HRR7 52.7 dB; kA/kC = 0.917/1.193
  (the closed form on block runs, "split" line model) gave 46.0 and 52.5 dB;
  0.917/1.04 gave 44.8 and 49.8 dB. Cause: the load also sets the tap's output
  resistance, so the weights move by less than the factor. Fix: kA = 0.912,
  kC = 1.128, the closed form's least-squares value on the nominal network
  (`python3 -m kabir.closedform`). A linear fit of the complex HRR3/HRR7 residues of
  the three transients (identical in all five paths after de-rotation) predicts
  HRR3 63 dB and HRR7 52 dB there; the whole-circuit mixer run confirms or not
  (README table). HRR7 is the less sensitive of the two: no real pair of factors
  puts it above ~54 dB in that fit.

## Rejection against the input level (R23, R29; docs/runs/levels.md)

- **The HRR3 null at typical was a large-signal coincidence.** The whole mixer at tt
  (`make levels`, transistors, extracted core): HRR3 46.3 dB at -50 dBm, 55.4 at -30,
  36.7 at -25, 23.8 at -20 (every path within 0.3 dB of the worst at -20 dBm), the gain
  14.48, 14.11, 13.28, 10.95 dB; at ss_hot -25 dBm HRR3 34.6 dB. HRR7 rises with the
  level at tt (48.3 to 54.4 dB). Cause: the taps compress unequally, so the tap weights
  move with the level. The frontend bench at tt: tap B's gain falls 0.30 dB at -30 dBm,
  A's 0.17 and C's 0.22 (ss_cold 0.61 / 0.33 / 0.42); the LNA stays within +0.03 dB.
  Against A, B is 1.5% low at -30 dBm and ~5% at -25 dBm: on its own a weight error of
  eps gives HRR3 ~ 20 log10(2.56 / eps) (kabir.closedform.gain_error_hrr_db): 44.6 dB
  at 1.5%, 33 dB at 5.5%. At -30 dBm that error and the small-signal residue (46.3 dB,
  what the compensation leaves at small signal) nearly cancel: kA and kC had been
  taken from -30 dBm transients. Fix: the compensation from the small-signal closed
  form, and taps that compress less and alike (open: the network's work, attempts in
  docs/runs/headroom-attempts.md).
- **Why B compresses most.** Not only its swing: with every gate at one V_id, a pair's
  compression comes mostly from its tail (the source node moving with V_id^2), and A's
  and C's bias-only units [R1] share their pair's tail, so the taps compress about in
  the ratio of their signal fraction of the tail current (A 0.56, B 1, C 0.69).
  Shown on copies: a quasi-static one-tap model and the frontend bench (attempt 2), and
  the landed cell with A's and C's bias-only current moved to separate current sources
  (attempt 3: the three taps then compress alike, within 0.13 dB at -30 dBm). The
  swing against V_R matters too: V_R is I x R of a constant-gm current, 0.155 V at
  ss_cold against 0.245 V at tt, and ss_cold compresses most (B 0.61 dB at -30 dBm).
- **In-band IIP3 is a third-order figure.** The iip3 bench at -34 and -30 dBm per tone
  (tt): IM3 rises 2.86-2.91 dB per dB, the fundamental 0.83 (two tones at -30 dBm
  already compress it ~0.7 dB), IIP3 -16.7 to -16.9 dBm at both levels on every path;
  the -25 dBm tones of the committed bench gave -16.3 dBm.

- **One compensation over the band does not hold on the landed network.** `make
  compensate` (kabir.compensate, docs/runs/compensate.md; closed form on block runs at
  LO 170, 250, 300, 350 MHz at the five corners): the best single A/C pair gives 34.5
  dB (33.8 on a copy's own block runs), bound by ff 170 MHz (a 0.31-0.33) against ss
  350 MHz (the phase edges, 12-17 ps rms: the phase generator's limit, not the
  loads); two settings split at 250 MHz give 36.0 and 37.7 dB; a hold capacitance
  x0.8 or x1.25 does not help (x1.25 also drops the slow corners' pole below 2.3 IF).
  On headroom attempt 5's taps (output resistance ~1.6x) one pair gives 39.0 dB
  without the 350 MHz slow corners, but the slow corners' pole falls to 17-20 MHz;
  with C_hold x0.7 the corner spread of a (2.2x at 170 MHz) takes kc to the cell's
  bound and 35.3 dB (docs/runs/network-study.md). Open: the network needs a hold factor
  whose corner spread is small (R_on, R_th and C_hold each hold over the corners),
  chosen with the pole; then, if one pair still misses, a band-selected setting.

## phasegen

- **Gate overlap at the band edge.** With the first driver and gate sizes, the
  switch gates of consecutive phases overlapped at vdd/2 at 1.75 GHz (driver
  stretch ~13 ps, see above; TSPC stage delays that differed between rising- and
  falling-edge rings). Cause: equal rise and fall strengths in the last stages.
  Fix: the output stage of `npath_drv` skewed for a faster fall (Wn 15 / Wp 24 um),
  stronger clock path and output NAND3, sizes set by transient sweeps of phasegen
  driving npath_core at the five corners at 1.75 GHz (runs outside the project, not
  kept). The phasegen bench now holds these figures at both band edges.
- **No static operating point.** The analog level with its clock running failed its
  operating point at ss_cold ("timestep too small", trouble at clk5): the TSPC rings'
  dynamic nodes have no DC solution to find. Fix: every whole-circuit bench ramps
  the supply from 0 over 1 ns, so the operating point is the unpowered circuit, and
  starts clk5 at 2 ns and releases reset at 4 ns.
- **Sequencer output lost in the netlist.** `ready` and `clk_en` come from one flop;
  Yosys left the port `ready` as an alias of `clk_en`, which a SPICE subcircuit
  cannot express, so `ready` floated (singular matrix at node ready). Fix: `insbuf`
  buffers ports that share a net, and tools/netlist_spice.py refuses such ports.
- **Even phases wider than odd [R11].** The first cut gave even minus odd width
  +72.7 ps at tt, 1.75 GHz and +94.9 ps at ss_cold, 1.5 GHz (phasegen bench,
  schematic). Cause: ring B's clock was an inverter of ring A's, and the output
  NAND3 took ring A on its top input for both parities (~10 ps more). Fix: one
  matched split (an always-on transmission gate and an inverter, each into the same
  three-inverter taper), each phase ended on the NAND3's top input, the same flop
  and clock pins in both rings: +1.7 ps at tt, -7.7 ps at ss_cold 0.85 GHz.
- **Split forked at the big drivers.** The transmission gate and inverter first drove
  the 22 um clock drivers directly: the branches differed by 14 ps at tt and 26 ps at
  ss_cold, and with stronger keepers ring B stopped. Fix: fork into a 1.5/3 um load
  with the same taper behind both branches.
- **NAND3 order.** Starting every phase on the top input and ending it on the middle
  one overlapped consecutive phases by 15 ps at tt. Fix: end on the top input.
- **Stage 0 early, the ss_cold HRR3 mechanism [R12].** In the first cut at ss_cold,
  1.5 GHz, phase 1 fell 10.5 ps early and rose 1.7 ps late, ~12 ps (4%) short of the
  other odd phases. Cause: phase 1 ends on A0's fall, and A0 fell 4.7 ps sooner after
  the clock than A1-A4: its input comes from the NAND4 of the self-correcting ring,
  whose 0.5 um pull-up settled 368 ps after the clock rose, after the clock had
  fallen (the other stages' inputs settle at ~237 ps); the gate and driver stretch
  4.7 ps to ~10 ps at the switch. Phase 1 carries path 2's crossed tap-B slot, the
  heaviest weight, which fits path 2 being worst in the whole-circuit run (HRR3
  36.3 dB, fundamental 1.3% low). Not stage 4's dummy loads: A4 switches with A1-A3
  within 0.3 ps. Fix: NAND4 4/4 um: the input settles at 268 ps, before the clock
  falls; phase 1's fall -1.65 ps, skew 0.09 ps rise and 2.1 ps fall, even/odd
  -4.7 ps (phasegen bench, ss_cold, 1.5 GHz). The mixer figures of the README say
  what it gives HRR3.
- **Ring B's capture at the slow corners, 1.75 GHz (open; attempts 1-3).** With the
  extra clock inverter gone, ring B sampled ring A's output through A's inverter,
  settled ~185 ps after gck at ss_cold (tspcr rise 113 ps plus 73 ps); B's n1 crossed
  vdd/2 only 33 ps before its edge and its output rose ~31 ps late: even/odd
  +51.1 ps at ss_cold and +60.1 ps at ss_hot, skew 3.7 and 4.7 ps (phasegen bench,
  the committed cell, attempt 1; with the first-cut flop input stage ring B stopped
  there). Attempt 2, ring B reading A's precharged node n2 (ready ~60 ps after gck)
  through one flop whose input latch is clocked on both sides, fixed the capture
  (clock-to-output 127.5 ps in both rings) and left the clock split's duty error:
  -11.9 ps ff_cold, -16.1 ps ff_hot at 1.75 GHz. Attempt 3b added ~880 ohm of rppd
  in the complement fork (a corner-flat ~4.5 ps) and a ring_load force on ring B's
  latch: within the rows everywhere but ss_hot 0.85 GHz (eo +10.3 ps, skew
  1.019 ps). Runs of copies of the cell, not landed (docs/runs/phasegen-attempts.md,
  with its diff). Cause left: gck0 is low 6-12 ps short of half a period (clk5's two
  edges pass opposite transitions of the input NAND2/INV/NAND2), ~19 ps of eo spread
  over the corners; the skew residue is g7 alone.
- **A stopped clk5 at ff_hot leaves phases on (open).** In the pause bench (ff_hot),
  during the 5 us holds ph2 and ph9 went high together, and by the end of each hold
  all ten phases were high (its raw file): the rings' floating nodes leak, and every
  phase high shorts the hold capacitors together through the tap lines. The order
  after the restart is right (pause_order_errors 0). A keeper on q (attempt
  3b above) leaves two adjacent phases high during the hold instead of all ten by its
  end: the evaluating ring's n2 leaks low and its pull-down overrides the keeper; a
  conditional n2 keeper is the next step (not run).
- **clk5 duty.** Even/odd width moves ~11.5 ps per 1% of clk5 duty at 1.75 GHz
  (49%: -9.8 ps, 51%: +13.3 ps, tt, phasegen bench run at duty 0.49 and 0.51): the
  +-10 ps row holds for 50 +- 0.7% at tt, with no duty margin at ff_hot (-14.4 ps
  at 50%).

## Power-down (R3)

- **Over the limit at ff_hot, first run.** The powerdown bench (both clocks
  running, en low) gave 12.27 uA at ff_hot against 10 uA (2.35 uA at tt, 1.93 uA at
  ss_cold; `signoff run` of 2026-12-20, schematic). Cause, as far as measured:
  leakage, not activity. The sequencer alone in OFF with clk50 running draws 3.6 uA
  at ff_hot (only its two synchroniser flops and the clock gate's latch toggle); the
  LNA leaks 2.5 uA (it has no enable of its own), bias 1.1 uA, taps 0.24 uA (runs
  outside the project, not kept); the remaining ~5 uA is in the switch drivers
  (~800 um of driver width), the sixty switches and phasegen's gated clock input.
  Fixed in attempt 2 (below).
- **The shares, measured.** A transient of the powerdown bench with each leaf on its
  own supply source did not finish in 73 CPU-minutes at ff_hot (stopped); an .op of
  the five analog leaves on their own supplies (bias_en low, ring_load high, clk_en
  low, clk5 held low, RF source at 0 V, baseband pins to ground through 1 Gohm;
  scratch deck, ff_hot, extracted core) gives LNA 2.52, bias 1.08, npath_core 1.02,
  phasegen 0.96, taps 0.25 uA: 5.82 uA of leakage (tt: 0.12 uA in all). With the
  sequencer's 3.6 uA (clk50 running, attempt 1) that leaves ~2.9 uA of the bench's
  12.27 uA to activity with both clocks running, which an .op cannot show. The LNA,
  which has no off state of its own, is the largest share: a header switch there is
  the next attempt, then the clocked share by a transient of the split supplies.

- **Attempt 2: the shares by a transient, a header on the LNA and a drain switch in
  the bias core.** The powerdown bench with each leaf on its own copy of the supply
  source (ff_hot, schematic leaves, extracted core, 7.6 CPU-min; the earlier form,
  0 V sources in series from one supply node that carries no device, was still
  running after 15) splits 12.59 uA as LNA 5.95, sequencer 3.15, phasegen 1.15, bias
  1.07, core 1.02, taps 0.25 uA. With both clocks held low the sequencer falls to
  0.30 and phasegen to 0.97 uA: 3.0 uA is clock activity (the en synchroniser and
  the clock gate on clk50, phasegen's input NAND on clk5), the rest leakage. The
  "~2.9 uA not located" was the LNA: it draws 2.4x its .op figure in the bench's
  window because rf_in, on the board's 100 pF, charges by leakage for microseconds
  after the supply ramp and MCG conducts at VGS +85 mV (LNA alone: 5.96 uA at 0.2 us,
  3.38 at 2.9 us). The bias share is MN2 (64 um, L 1 um) with the full supply across
  it (0.88 uA). Fix: a PMOS header MPH (768 um, L 0.26 um) above the whole LNA, off
  with bias_en (the LNA gains a bias_en pin), and a 10 um switch in MN2's drain.
  Result: 6.16 uA at ff_hot (LNA 0.37, bias 0.22 uA) and 2.18 uA at tt; LNA gain
  -0.11 dB at tt and -0.12 dB at ss_hot, CS VDS 0.442 V at ss_hot (0.452 before);
  IREF 1.6-3.8% lower (-2.7 to +0.7% from its design value); enable at tt 167.6 ns
  (was 167.8). Runs of copies of the cells with `signoff sim` at the corners named
  (schematic leaves, extracted core); the whole run's figures are in the README.
- **Longer L does not cut NMOS leakage in this kit.** At ff_hot, VGS 0, VDS 1.32 V
  (W 10 um sweeps): NMOS 3.7 / 17 / 23 nA/um at L 0.13 / 0.26 / 1 um; PMOS 3.25 /
  0.48 / 0.15 nA/um at L 0.13 / 0.26 / 1 um. The R14 aim, longer L where the leakage
  is subthreshold, holds for the PMOS only; so the header is a PMOS at L 0.26 um
  (least off current x on resistance) and the bias switch an NMOS at L 0.13 um.

## The real-number model (model/, kabir/model.py)

The model is the closed form's network in discrete time, driven by the sequencer's own
RTL and the phase generator's logic: model/kabir_fold_model.sv (the ports of
kabir_fold), model/pg_model.sv (rings, synchroniser, gate), model/npath_model.sv (front
end as per-tone Norton currents and a fitted six-port, gate delays, sixty switches,
hold capacitors; the equations are in its header). Its parameters come from the block
runs of one corner and LO (kabir.model writes them); 1000 steps per LO period.

- **The model and the transistors on the worst mismatch sample (goal <= 2 dB, open).**
  Sample 1 at tt (the CI run's worst): model 35.90 dB, closed form 35.93, transistor
  transient 38.12 dB at EMF 20 mV (-30 dBm): 2.22 dB apart; at EMF 2 mV the transient
  gives 35.24 dB, 0.66 dB from the model (`make mismatch-tran`, docs/runs/
  mismatch-tran.md and mismatch-tran-2mv.md). Cause: at -30 dBm the taps compress
  unequally (the A/C compensation was set on large-signal transients, R6), and the
  model's per-tone gains are small-signal (blk_taps' .ac). Attempt 3: per-tone gains
  from a transient of the front end at 20 mV (open lines; tap B compresses 0.30 dB, A
  0.17 and C 0.21 at LO+IF) give the model 36.79 dB, 1.33 dB from the transient
  (docs/runs/model-agreement.md); not landed, for its CI cost.
- **Icarus is too slow for the state update.** A 16 x 16 solve every 3.3 ps over
  700 ns is ~2e8 operations; Icarus ran a 2.6e7-operation loop of reals in 39 s
  (0.66 M/s), Verilator in 0.05 s. Fix: the model is built by Verilator (`make
  model`, ~50 s); its mixer bench runs 700 ns in ~3 s.
- **Verilator ignores intra-assignment delays.** `b <= #(d) a` never changed b (a test
  module, Verilator 5.046). Fix: pg_model gives the phases as logic at the clk5 edges,
  and npath_model queues each gate edge with its time (edge + d_rise or d_fall) and
  weights each switch by its gate's share of the step.
- **A block woken without a change restarted the enable path.** With `always
  @(bias_en)` the front end's start time was reset during RUN (Verilator woke the
  block at other flops' writes): sample 1 of a mismatch run gave cg 9.1 dB, HRR3 28.4
  dB and 2.1 deg of phase error against the closed form's 14.4 dB, 35.9 dB and 0.17
  deg. Fix: edge events (posedge/negedge bias_en), and the gates and the RF history
  keep their last level and time. Then cg 14.391 / 14.391 dB, HRR3 35.91 / 35.93 dB,
  HRR7 45.20 / 45.21 dB, phase error 0.175 / 0.174 deg (model / closed form on the
  fitted six-port of the same block runs).
- **The measured ph0 crossing is too coarse.** The mixer's measurement finds the
  phases' start on ph0 and checks every period within 1%; at the model's 33 ps output
  step one period read 3.2995 ns against 3.3333. Fix: the model reports gate 0's first
  rise exactly (column t_ph0) and kabir.post.tone_windows takes it as the start.
- **The LO ripple leaks into one IF period at other LOs.** The band sweep's first run
  measured one IF period as the benches do: at LO 300 MHz that holds 20 LO periods, but
  at 170 MHz 11.33, and the baseband's LO-rate ripple leaked into the IF bin: the model
  read HRR3 35.03 dB at tt, 170 MHz, against the closed form's 36.47 on the same
  parameters, and 40.72 against 44.73 at ss_hot (docs/runs/model-band.md as first
  written; LO 300 MHz agreed within 0.05 dB). Fix: the model's measurement takes the
  fewest whole IF periods that hold whole LO periods (three at 170, 200, 250 and
  350 MHz, one at 300): 36.45 and 44.69 dB.
- **A tone change read as a tone the parameters lack.** With the longer tones the RF
  period measured across the change from 3LO+IF to 7LO+IF mapped to n = 8, 9 or 10 and
  the model stopped ("not at a tone"). Fix: a period counts once two in a row agree
  within 1%.
- **The enable path is not one time constant.** Tap B's envelope after bias_en is flat
  for ~53 ns (the bias's start-up) and then rises in ~19 ns at tt; a single
  1 - exp(-t/tau) fitted at 63% gave tau = 92 ns. Fix: a delayed first-order start
  (t_en, tau_en from the 10% and 90% points; 53.6 and 19.0 ns at tt).
- **The enable block run's cost.** 200 ns at a 20 ps step cap and reltol 1e-4 took
  179 s CPU at tt; 160 ns at 100 ps and reltol 1e-3 take 44 s and give t_en and
  tau_en within 0.2 ns and 0.05 ns of it.
- **The six-port fit beyond its data.** The first fit put 14 real poles from 30 MHz
  to 300 GHz, beyond the top sideband (80 LO): at LO 300 MHz it fit within 1.2e-4 and
  gave the closed form's HRR3 within 0.00 dB, but its D and E were not positive (D's
  symmetric part down to -0.15 S at 300 MHz, -0.83 S and E -0.22 pF at 200 MHz), and at
  LO 200 MHz the model's state update grew to NaN at 64 ns (band sweep, tt). Cause:
  poles above the data leave D and E free to cancel them. Fix: poles up to the top
  sideband only; the fit refuses a D or E that is not positive. Fit within 4-7e-4,
  closed form on the fitted six-port within 0.003 dB of HRR3 and 0.002 dB of HRR7 on
  sample 1, D ~ 2 mS and E ~ 0.19 pF at the three LOs tried.
  The committed parameter set of the tests and the logic bench (tests/cases/
  model_tt.params) had been written before this fix, with the unbound D (reading the
  code again found it); it is written again by the current fit (same block runs): the
  model and the closed form on it still agree within 0.09 dB.

## Sequencer flow (flow/run.py)

- **Power grid refused the first floorplan.** At 26% utilisation the core was 52.9 um
  wide and the platform's grid stopped with PDN-0185 (TopMetal2 straps at a 75.6 um
  pitch from 13.6 um need more). Fix: CORE_UTILIZATION 20 (58.9 um core, 93.9 um die).
- **en untimed.** A bare set_max_delay from en and rst_n left en's path to the first
  synchroniser flop unconstrained (check_setup: inputs without input delay, one
  unconstrained endpoint). Fix: input delay 0 on clk50, set_max_delay 5
  -ignore_clock_latency and set_false_path -hold from both; flow/run.py now fails
  on any check_setup warning.
- **The flow laid out another circuit.** ORFS's own Yosys run on rtl/seq.sv made 35
  cells, the project's synthesis 31, and signoff refused the figures ("never read
  $SIGNOFF_NETLIST"). Fix: flow/run.py writes the seq subcircuit of $SIGNOFF_NETLIST
  as Verilog and the flow starts from it (SYNTH_NETLIST_FILES).
- **Two Liberty revisions.** The ORFS platform's copies are 0.1.3 and the kit's are
  0.1.4, with different pin capacitance ranges. Fix: the flow repairs and
  flow/run.py times with the kit's views (SLOW_LIB_FILES, FAST_LIB_FILES).
- **The flow failed under CI's parallel make.** Once `.ci/run` ran the tests beside
  signoff (`make -j2 check`), the flow's make inherited MAKEFLAGS (-j2 and the
  jobserver) through signoff and flow/run.py, started its stages in parallel, and
  stopped at once: "No rule to make target .../2_1_floorplan.sdc". The flow rows had
  no figure and kabir_fold failed (CI run of 4a28bd6, and this machine's clean-clone
  run of the same commit; `MAKEFLAGS=-j2 python3 flow/run.py` gives the same stop).
  Fix: flow/run.py runs the flow's make without a parent make's MAKEFLAGS, MFLAGS,
  MAKELEVEL and MAKEOVERRIDES (tests/test_flow.py, a stand-in make records them).

## Sequencer logic bench (model/logic_tb.sv, model/seq_reset_tb.sv, kabir/logic.py)

- **Rings unloaded at time 0.** The first run counted one failure at 2.12 ns: ring A
  read 00000 while ring_load was high. Verilator starts every variable at zero, so
  ring_load is 1 from time 0 with no posedge, and pg_model's rings take their load only
  at the first clk5 edges. Fix: the bench samples the phases from clk5's second period.
- **Reset test on another netlist.** The reset test first ran an Icarus binary built by
  make from build/seq/seq_netlist.v, and signoff refused the figures ("never read
  $SIGNOFF_NETLIST"). Fix: kabir.logic writes the seq subcircuit of $SIGNOFF_NETLIST as
  structural Verilog (pins by each cell's .subckt order, supplies dropped) and compiles
  the reset test on it in the run folder, so the reset test runs the netlist that is judged.

## Noise estimate

- **The estimate took tap B alone [R15].** Tap B's `.noise`, weighted by the ideal LO
  harmonics, gave 8.3 dB at tt. It left out taps A and C, the switches, the lower
  sidebands and the network's own conversion. Fix: `kabir.noise` measures the six-port,
  R_on, the hold capacitors and the front end's noise at |m| <= 40 in one bench, and
  folds them by the conversion matrix. The noise through lp/ln is one EMF source,
  correlated across the taps; each tap's own rest is independent; the switches give
  4kT/R_on over their slots. Result: 8.82 / 7.52 / 9.12 / 8.59 / 10.37 dB DSB (tt /
  ss_cold / ss_hot / ff_cold / ff_hot), 12.26 dB SSB at tt, about 2 CPU-min a corner
  (`signoff sim` of the noise bench at each corner, extracted core).
- **Folding converged slowly on lines without capacitance.** A test network with no
  line capacitance and R_th >> R_on gave the 5th harmonic's conversion at 0.61 / 0.85 /
  1.15 of the exact 1.51 at M = 12 / 24 / 48. Cause: the line nodes follow the switch
  edges. The measured lines have about 200 fF, and nf_trunc_db is 0.02-0.07 dB at every
  corner. Fix: the tests use R_th << R_on, or line capacitance checked against the exact
  per-slot solution.
- **IIP3: the taps steer their whole tail at the iip3 bench's level [R16].** About
  330 mV peak at the tap gates at -25 dBm a tone; tap B is about 1 dB into compression.
  Headroom (s3) is not the limit. Degeneration plus coupling capacitors x0.4 gives
  -15.04 / -14.23 dBm (s5 / s6) for 1.5 / 2.3 dB of gain at ss_cold and about 4.6 dB of
  HRR3. Smaller coupling capacitors alone (s4) raise the LNA's gain by as much as they
  cut the taps' input, which frees 0.33 dB of gain and 0.17 dB of NF
  (`docs/runs/iip3-attempts.md`; not landed).
- **No operating point at ss_cold with the extracted core.** The noise bench's .op
  failed at ss_cold in the CI run of 828f54d ('Transient op failed, timestep too
  small', after dynamic gmin stepping failed; the taps' rppd loads outside vmax on the
  way, 14 CPU-min), where the schematic core gave 7.9 dB in the first run. Cause: the
  baseband pins had no DC path but the off switches (as in the block runs before
  R21). Fix: 1 Gohm from each baseband pin to ground in benches/noise.sp; the .op
  converges and the estimate is 7.79 dB at ss_cold in 24 s (`signoff sim
  signoff/kabir_fold.toml noise --corner ss_cold`, extracted core).

## Cross-check at typical (docs/runs/crosscheck.md)

(That record predates the six-port closed form and the drawn core: it compares the
first-cut line models with the first run's mixer; `make crosscheck` renews it, not
run since. The perturbation records in docs/runs/ use the six-port form.)

- **The closed form has the gain and the phases, not the residues.** On block runs of
  the schematic at tt with the "split" line model it gives cg 14.47 dB, HRR3 50.4 dB,
  HRR7 61.4 dB, phase error 0.04 deg; the whole-circuit transient of the same
  sources gives 14.40 dB, 59.4 dB, 52.1 dB, 0.02 deg. Gain and phase agree; the HRR
  residues differ by ~9 dB each way. Cause: at these levels the residue is a small
  difference of large terms, and the model's independent tap lines miss the Cgd
  coupling of every line to lp/ln (see block runs above). Open: a closed form with
  the coupling through lp/ln, before the mismatch run leans on it.
