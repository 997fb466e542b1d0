# Design review table

The design review of the architecture found R1-R9, the review of the first cut
R10-R16 and R21, the review of the revised plan R17-R20, the review of the built
specification R22-R28 and the review of its revised plan R29-R33 (each with its failing
case and its fix, already in the architecture). This table names, for each, the test, row or
run of this project that shows the fix, and its state now. "Row" means a row of
`signoff/kabir_fold.toml` or of the locked limits it includes; "pending" means the
item stands in `signoff/pending` with its reason.

| id | fix | shown by | state |
|---|---|---|---|
| R1 | five bias-only units on taps A and C, so all three taps draw 13 units of current: equal output common mode, drain capacitance and pole | row `tap_cm` (`taps.cm_spread_mv` <= 5 mV, every corner); rows `hrr3` at every corner | built: `cells/taps.spice`, `benches/taps.sp` |
| R2 | ring A self-correcting (stage 0 takes NOR of stages 0-3), ring B samples ring A on the falling edge, ring_load forces A0 = B0 = 1, the gate idles low, phases low while gated | `cells/phasegen.spice`; row `pause_order` (`benches/pause.sp`: clk5 held low 5 us, then high 5 us, in RUN at ff_hot; phases resume in order); rows `late_clk5_settle`, `late_clk5_function` (`benches/late_clk5.sp`, whole circuit at ff_hot, clk5 starting 2 us after en) | built; open find: with clk5 stopped in RUN at ff_hot every phase is high by the end of each hold (design notes) |
| R3 | every sequencer flop but the en synchroniser behind a kit clock gate (sg13g2_lgcp_1) in OFF; powerdown bench with clk50 and clk5 running | `rtl/seq.sv`; row `powerdown_current` from `benches/powerdown.sp`, both clocks running; the LNA's header and the bias core's drain switch (`cells/lna.spice`, `cells/bias.spice`) | built; the row is met at ff_hot (6.16 uA in a `signoff sim` of the powerdown bench; the whole run's figure is in the README) |
| R4 | one mismatch command per sample on `kabir_fold_analog`, block runs in decks with the leaves in the same order; the closed form takes tap gains per tone, line impedance, switch resistances, edge times | `cells/kabir_fold_analog.spice` fixes the instance order; `kabir/closedform.py` takes per-tone tap gains, line capacitance, sixty switch resistances and edge times (tests in `tests/test_closedform.py`); the `mismatch` command bench (`kabir/mismatch.py`, row `hrr3_mismatch`, 16 samples at tt); the per-sample two-tone transient by `make mismatch-tran` (docs/runs/mismatch-tran.md); the seed test `tests/test_seed.py` (one device's mismatch equal in a block deck and the transient deck of one seed, different for another); each sample also runs the real-number model on its block runs (`model_hrr3_db`, row `model_hrr3_worst`) | `hrr3_mismatch` and `model_hrr3_worst` built and measured in CI; the transient's stretch row is measured outside CI for chosen seeds (its 16 samples would take 4-5 CPU-hours; pending `mismatch_stretch_rows`) |
| R5 | R_on ~30% of R_load + R_on (drive ~2 mW); 16 mismatch samples; one start for the three tones in `mixer`; a timed tt transient first | switch W = 10 um in `cells/npath_core.spice` (31% at ss_hot, from `docs/tables-gmid.md`); row `supply_power`; the timed transient and the CI time table in `docs/ci-time.md` | built |
| R6 | taps A and C unequal by design (A weaker, C stronger, by load), value from the closed form | `kabir.closedform.compensation`; tests of the a -> 0 limit and the compensated null in `tests/test_closedform.py`; rows `hrr3`, `hrr7` at every corner | built; the hold fraction a of the core stays outside 0.09-0.15 at the slow corners (pending `hold_a`, attempts 1-3, docs/runs/hold-attempts.md) |
| R7 | start-up sense that clears at every corner; ramp case with bias_en high | rows `startup_injector` (`startup.inj_pct` <= 1) and `startup_reference` (`startup.iref_err_pct` within +-10 %); locked row `bias_startup` | built |
| R8 | phasegen block bench at 0.85 and 1.75 GHz at every corner | rows `phases_present`, `phase_gap`, `eo_width`, `same_parity_skew` (`benches/phasegen.sp`, `kabir/phases.py`, tests in `tests/test_phases.py`) at both band edges, every corner | built; `eo_width` and `same_parity_skew` unmet at the slow corners at 1.75 GHz (pending, attempt 1) |
| R9 | gain budget restated with line charge and coupling; coupling cap >= 10x the tap input | row `conversion_gain` at every corner; coupling capacitors in `cells/taps.spice` | built |
| R10 | the front end as a measured six-port (open line voltages per tone, 6x6 admittance at every sideband), solved exactly | `benches/blk_taps.sp` (sidebands up to 80), `kabir.closedform.baseband_cm` (conversion matrix); tests of the RC-line and coupled-line limits, the a -> 0 limit, injected gain and phase error, a factor 2, swapped lines and garbled input (`tests/test_closedform.py`); three planted perturbations (`make perturb`, records `docs/runs/perturb.md` at EMF 20 mV and `docs/runs/perturb_2mv.md` at 2 mV); the second exact solution in the model: the six-port fitted to a real-pole state-space inside the per-slot state update (`model/npath_model.sv`, `kabir/model.py`), against the conversion matrix on one parameter set (`tests/test_model.py`: gain within 0.02 dB, HRR3 and HRR7 within 0.2 dB) | built; at 20 mV all three cross-checks miss the 1 dB bar (listed misses: the taps compress unequally at -30 dBm and the closed form is linear; each perturbation's own residue agrees within 1.7 dB on HRR3) |
| R11 | one matched clock split for both rings | `cells/phasegen.spice` (transmission gate and inverter into equal tapers); row `eo_width` (signed, -10..+10 ps) at 0.85 and 1.75 GHz, every corner | built: +1.7 ps at tt (first cut +72.7); unmet at the slow corners at 1.75 GHz and at ff_hot (pending `eo_width`, attempt 1); the 49/51% duty run is in the design notes |
| R12 | find the ss_cold HRR3 mechanism before changing sizes; aim >= 41 dB at every corner | design notes (phasegen, "Stage 0 early"): ring A stage 0's slow NAND4 cut phase 1 short by ~12 ps at ss_cold; fix NAND4 4/4 um; rows `hrr3`, `hrr7` at every corner | mechanism found and fixed; the README's mixer figures say what the corners give |
| R13 | co-simulate the sequencer's gate netlist in the long benches; keep its transistors where their analog behaviour is the figure | d_cosim built and timed: no gain in this ngspice (XSPICE instances add ~60% time points; design notes, "Co-simulating the sequencer gained nothing"); CI time table `docs/ci-time.md` | the benches keep the sequencer's transistors; the whole run took 82.4 minutes wall (`docs/ci-time.md`) |
| R14 | each block's power-down share measured, then cut at its source | `docs/design-notes.md` (Power-down: shares by a transient of split supplies; attempt 2, LNA header and bias drain switch); row `powerdown_current` | built; the row is met at ff_hot (6.16 uA in a `signoff sim` of the powerdown bench; the whole run's figure is in the README) |
| R15 | NF estimate folds every tap and the switches | stretch row `noise_every_corner`: `kabir.noise` (command bench; six-port, switches and hold capacitors measured in the bench, front-end noise at 40 sidebands folded by the conversion matrix; tests `tests/test_noise.py`) | built: 7.5-10.4 dB DSB over the corners (12.3 dB SSB at tt, `signoff sim` of the noise bench at each corner, extracted core); what it leaves out is listed in `benches/noise.sp` |
| R16 | trade LNA gain for tap linearity | stretch row `iip3` (its bench runs by `make iip3`, outside CI for the time budget); attempts s1-s6 on copies (`docs/runs/iip3-attempts.md`) | not landed: best -14.23 dBm at tt (s6, 0.31 dB of gain margin left at ss_cold) at a cost of ~4.6 dB of closed-form HRR3; -10 dBm is out of reach within the gain margin |
| R17 | circuit faults in blocks that stay schematic | fault `taps_b_12_units` (taps bench, row `tap_ratio_ba`, rows `tap_ratio_ba`/`tap_ratio_ca` within 1% of design); fault `npath_core_gate_neighbour` (layout script, lvs, `signoff/npath_core.toml`); fault `taps_kc_typed_as_ka` (tap C's load factor typed as tap A's: the model bench's row `model_hrr3`) | built |
| R18 | CI budget from measured whole benches; fingers merged if the extraction splits them | `tools/merge_fingers.py` (478 finger instances -> 101, `m` copies, exact; tests `tests/test_merge_fingers.py`), `extracted` key; `docs/ci-time.md` from a whole run, with the extracted core | built; the whole run of a513133 took 82.4 minutes wall on this machine, within the 90-minute budget (`docs/ci-time.md`) |
| R19 | late-clk5 enable as its own bench, settle from the first clk5 edge, rows at ff_hot | `benches/late_clk5.sp`, `kabir.post late_clk5` (tests in `tests/test_post.py`); rows `late_clk5_settle` (<= 300 ns), `late_clk5_function` (<= 5 deg) | built |
| R20 | even/odd width as a signed figure with both bounds; a duty run before the datasheet states a tolerance | row `eo_width` (min -10, max 10); the 49/51% runs at tt, 1.75 GHz (design notes, phasegen, "clk5 duty") | built |
| R21 | block runs as plain decks that converge at every corner | `benches/blk_*.sp` with a defined start and a checked operating point; `make blocks-corners` (every block run at the five corners); the `model` bench at every corner (rows `model_hrr3`, `model_hrr7`), and the band sweep `make model-band` (docs/runs/model-band.md) | built |
| R22 | every build step that runs the project's Python waits for the installed packages | `Makefile` (an order-only prerequisite `build/.deps` on the sequencer netlist, the drawn core, its merged extraction, the flow and the mismatch cells); a whole `.ci/run` in a clean clone with a fresh virtual environment first on PATH (`docs/ci-time.md`) | built |
| R23 | headroom at the tap outputs as a swing budget; kA, kC from the small-signal closed form | measured first: `make levels` (`tools/levels.py`, record `docs/runs/levels.md`: HRR3 46.3 / 55.4 / 36.7 / 23.8 dB at -50 / -30 / -25 / -20 dBm at tt, 34.6 dB at -25 dBm at ss_hot; each tap's compression at every corner; IM3 slope 2.9 at -34 and -30 dBm per tone); the frontend bench and row `tap_compression` (pending); the mechanism in the design notes ("Rejection against the input level") | open: the taps and the compensation not yet changed (attempts 1-3 in `docs/runs/headroom-attempts.md`, not landed); level rows not yet written (pending `network_rows`) |
| R24 | the locked enable row reads `mixer.settle_ns`; the enable bench goes | `kabir.post mixer` prints `settle_ns` (tests in `tests/test_post.py`: known settling, a final window that must stop at the tone change, no en, never settled); `benches/mixer.sp` saves en; the project's copy of the lock; `docs/ci-time.md` | built: 167.6 ns at tt from the mixer run (`make levels`), as the enable bench gave |
| R25 | the network and its compensation over the band, or a band-selected hold capacitance; the phase generator at 1.75 GHz | the model sweep over the band (`docs/runs/model-band.md`: 32.2 dB at 170 MHz ff_cold); rows at the band edges to come with the network | open (pending `network_rows`) |
| R29 | headroom as a swing budget; the level rows' top level from that budget; IIP3 where IM3 rises 3:1 | the frontend bench (swing, V_R and compression per tap, every corner); the IM3 slope in `docs/runs/levels.md` (2.86-2.91 dB/dB between -34 and -30 dBm per tone: the -16.8 dBm IIP3 is third-order) | open: the budget in the taps' header comes with the new taps (attempts in `docs/runs/headroom-attempts.md`) |
| R30 | one network chosen once: R_th, C_hold, the compensation over the band's range of a, one redraw | none of the three changed separately: the taps' attempts are recorded, not landed, because each moves R_th and so a | open (pending `network_rows`) |
| R33 | rows that need no sequencer on the analog level from a checked operating point; the CI time table from a whole run | the enable bench gone (87 CPU-minutes); the frontend bench added (~2 CPU-minutes a corner); `docs/ci-time.md` | built for the enable row; the level and band rows are not written yet |
