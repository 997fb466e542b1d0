# Design review table

The design review of the architecture found R1-R9 (each with its failing case and
its fix, already in the architecture). This table names, for each, the test, row or
run of this project that shows the fix, and its state now. "Row" means a row of
`signoff/kabir_fold.toml` or of the locked limits it includes; "pending" means the
item stands in `signoff/pending` with its reason.

| id | fix | shown by | state |
|---|---|---|---|
| R1 | five bias-only units on taps A and C, so all three taps draw 13 units of current: equal output common mode, drain capacitance and pole | row `tap_cm` (`taps.cm_spread_mv` <= 5 mV, every corner); rows `hrr3` at every corner | built: `cells/taps.spice`, `benches/taps.sp` |
| R2 | ring A self-correcting (stage 0 takes NOR of stages 0-3), ring B samples ring A on the falling edge, ring_load forces A0 = B0 = 1, the gate idles low, phases low while gated | `cells/phasegen.spice`; the benches "clk5 stopped 5 us in RUN at ff_hot" and "enable with clk5 starting 2 us late" | circuit built; the two benches pending (`bench_clk5_pause`) |
| R3 | every sequencer flop but the en synchroniser behind a kit clock gate (sg13g2_lgcp_1) in OFF; powerdown bench with clk50 and clk5 running | `rtl/seq.sv`; row `powerdown_current` from `benches/powerdown.sp`, both clocks running | built; the row is unmet at ff_hot (12.27 uA, pending `powerdown_current`, attempt 1) |
| R4 | one mismatch command per sample on `kabir_fold_analog`, block runs in decks with the leaves in the same order; the closed form takes tap gains per tone, line impedance, switch resistances, edge times | `cells/kabir_fold_analog.spice` fixes the instance order; `kabir/closedform.py` takes per-tone tap gains, line capacitance, sixty switch resistances and edge times (tests in `tests/test_closedform.py`); the per-sample bench and the seed test | closed form built; mismatch bench pending (`hrr3_mismatch`, `model_hrr3_worst`, `transistor_hrr3_worst`) |
| R5 | R_on ~30% of R_load + R_on (drive ~2 mW); 16 mismatch samples; one start for the three tones in `mixer`; a timed tt transient first | switch W = 10 um in `cells/npath_core.spice` (31% at ss_hot, from `docs/tables-gmid.md`); row `supply_power`; the timed transient and the CI time table in `docs/ci-time.md` | built |
| R6 | taps A and C unequal by design (A weaker, C stronger, by load), value from the closed form | `kabir.closedform.compensation`; tests of the a -> 0 limit and the compensated null in `tests/test_closedform.py`; rows `hrr3`, `hrr7` at every corner | built |
| R7 | start-up sense that clears at every corner; ramp case with bias_en high | rows `startup_injector` (`startup.inj_pct` <= 1) and `startup_reference` (`startup.iref_err_pct` within +-10 %); locked row `bias_startup` | built |
| R8 | phasegen block bench at 0.85 and 1.75 GHz at every corner | rows for ten phases, gap, overlap and skew from a phasegen block bench at both band edges, every corner | pending (`phasegen_bench`); the phasegen sizes were set by transient sweeps at 1.75 GHz at the five corners, not kept as a bench |
| R9 | gain budget restated with line charge and coupling; coupling cap >= 10x the tap input | row `conversion_gain` at every corner; coupling capacitors in `cells/taps.spice` | built |
