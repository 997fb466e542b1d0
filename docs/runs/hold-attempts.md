# npath_core's hold fraction a over the corners: mechanism, attempts 2 and 3

Runs of copies of `cells/npath_core.spice` (the cell as committed is attempt 1) in the
core bench `benches/npath_core.sp` with signoff's corner header (`signoff sim` of a
configuration that points npath_core at the copy, `--schematic`), and diagnostic
decks (linearised bench, gate charge, driver leakage, a copy of the bench with the
taps' rppd as the source); scratch decks, not kept. The cells of attempts 2 and 3 are
the diffs `hold-attempt2.diff` and `hold-attempt3.diff` beside this file. "Present
wiring" figures are estimates: the present extraction of the drawn core with the
attempt's device sizes written in; the layout was not redrawn. Not landed: see the
end.

Row `npath_core:spec:hold_a`: a = T_slot / tau = 0.12 +- 25% (0.09 to 0.15), core bench
(`benches/npath_core.sp`: ph0 held on, tap A stepped through 400 ohm, 0.5 pF per baseband pin).

## Mechanism

The bench's step response is one RC: tau = 2 (R_s + R_on) C_d, with R_s = 400 ohm (an ideal
resistor in the bench), R_on one switch, and C_d = C_pair + C_L/2 + C_j (the floating MIM pair,
0.25 pF of baseband load, the switch junctions). A linearised copy of the bench (AC, ph0 held
at vdd; build/hold/diag/body.sp) gives the same tau as the transient within 1.1% at every
corner, and the parts one by one (schematic core, W = 10 um in four 2.5 um fingers):

| corner | R_on (ohm) | R_on, one 10 um finger | C_pair (pF) | C_d (pF) | tau AC / tran (ns) | a (tran) |
|---|---|---|---|---|---|---|
| tt      | 125.9 | 107.6 | 2.515 | 2.81 | 2.953 / 2.963 | 0.1125 |
| ss_cold | 268.6 | 205.5 | 2.765 | 3.05 | 4.077 / 4.123 | 0.0808 |
| ss_hot  | 239.9 | 194.1 | 2.766 | 3.07 | 3.906 / 3.936 | 0.0847 |
| ff_cold |  81.9 |  72.5 | 2.264 | 2.56 | 2.468 / 2.473 | 0.1348 |
| ff_hot  |  94.8 |  86.2 | 2.265 | 2.56 | 2.534 / 2.539 | 0.1313 |

    a_max / a_min = [(R_s + R_on,ss_cold) / (R_s + R_on,ff_cold)] x [C_d,wcs / C_d,bcs]
                  = (669 / 482) x (3.05 / 2.56) = 1.39 x 1.19 = 1.65   (transient: 1.668)
    window: 0.15 / 0.09 = 1.667

- C: cap_cmim is 1.5 fF/um^2 +-10% (cap wcs/bcs), paired with ss/ff: 1.19 of the ratio on its
  own, fixed whatever the sizes. A size change of C moves both ends together.
- R_on: 269 ohm at ss_cold, not the 199 ohm (ss_hot, one 10 um finger, table) of the sizing:
  ss_cold's threshold (1.08 V gate, 0.3 V channel: ~0.78 V of V_GS) and the 2.5 um fingers
  (narrow-width threshold: +31% at ss_cold, +13% at ff_cold against one 10 um finger). The
  narrow fingers also carry less gate charge (71 against 90 fF per six gates at tt), so they
  are a smaller effective W, not a free loss.
- Gate drive: the driver output reaches vdd at every corner (op: g0 = 1.08 / 1.2 / 1.32 V).
  With ph0 held, driver strength does not enter a; it sets the gate edges only.
- With 1.19 taken by C, (R_s + R_on) may move by at most 1.667 / 1.19 = 1.40 to fit at all,
  and by ~1.16 for +-10% margin each side: R_on must be a small part of R_s + R_on.
  The margin each side of the geometric centre is sqrt(1.667 / S) - 1 for a spread S; as
  R_on -> 0, S -> 1.19 and the margin -> 18%.
- No kit element tracks the other way: rppd, rhigh and rsil all rise at wcs (with ss), as
  do R_on and C, so a series or shunt element only adds spread. A bootstrapped gate is the
  only R_on that does not fall with vdd, out of reach on lv devices at 1.32 V.
- Taps' output resistance: the bench's R_s is an ideal 400 ohm. The taps' load is rppd
  (260 ohm/sq, 286 wcs, 234 bcs: +-10%), paired with ss/ff in the same direction; in the whole
  circuit a spreads further than this row shows (figures under "R_s as the taps' rppd").

## Attempts (schematic core, product bench, five corners)

Run folders (not kept): build/signoff/hold/LABEL/npath_core/CORNER.
"present wiring" is the present extraction (build/extracted/npath_core_merged.spice) with the
attempt's device sizes written in (build/hold/pseudo_ext.py): an estimate of the extracted row
before the layout is redrawn; the taller switch columns will add some wire to it.

| label | change | tt | ss_cold | ss_hot | ff_cold | ff_hot | margin low / high |
|---|---|---|---|---|---|---|---|
| a0     | product (W 10, 4 x 2.5 um; C 28.9 um)      | 0.1125 | 0.0808 | 0.0847 | 0.1348 | 0.1313 | -10.2% / +11.3% |
| a0ext  | product, extracted (check of the copy)      |        | 0.0789 |        | 0.1305 |        | |
| a2     | W 20 (4 x 5 um), C 29.3 um, drivers x1.5     | 0.1237 | 0.1006 | 0.1026 | 0.1416 | 0.1395 | +11.7% / +5.9% |
| a2pext | a2 in the present wiring                     | 0.1201 | 0.0980 | 0.0999 | 0.1370 | 0.1350 | +8.9% / +9.5% |
| a3     | W 30 (6 x 5 um), C 30.0 um, drivers x2       | 0.1219 | 0.1029 | 0.1043 | 0.1375 | 0.1361 | +14.3% / +9.1% |
| a3pext | a3 in the present wiring                     | 0.1182 | 0.1001 | 0.1014 | 0.1329 | 0.1315 | +11.2% / +12.8% |

a2c299 (a2 with C 29.9 um, centred on the schematic rather than on the extraction):
0.1193 / 0.0970 / 0.0989 / 0.1367 / 0.1346. The extraction takes ~3% off a (product: 0.0789
against 0.0808 at ss_cold, 0.1305 against 0.1348 at ff_cold), so the hold capacitor is set
for a centred on the extracted core: 29.3 um (a2), 30.0 um (a3).

Attempt 1 (the first cut, W 10 um): 0.079 ss_cold ... 0.131 ff_cold extracted; spread 1.66.

## R_s as the taps' rppd (build/hold/benches/npath_core_rppd.sp)

The same bench with each tap line fed through the taps' load (kit rppd, w 4 um, l 5.902 um,
as in benches/phasegen.sp) in place of the ideal 400 ohm; schematic core:

| label | tt | ss_cold | ss_hot | ff_cold | ff_hot | spread |
|---|---|---|---|---|---|---|
| a0 | 0.1125 | 0.0768 | 0.0795 | 0.1471 | 0.1414 | 1.92 |
| a2 | 0.1237 | 0.0941 | 0.0947 | **0.1559** | **0.1515** | 1.66 |
| a3 | 0.1219 | 0.0958 | 0.0958 | **0.1519** | 0.1482 | 1.59 |

rppd (+-10%) and cap_cmim (+-10%) both move with ss/ff, so with R_on -> 0 the spread is
(1.1 x 1.1) / (0.9 x 0.9) = 1.49 of the 1.67: in the whole circuit no switch size leaves more
than ~6% each side. With the extraction's ~0.97, a3 reads ~0.093 to ~0.147 there; a2 ~0.091
to ~0.151. The row (ideal 400 ohm) does not see this; the mixer's HRR rows do.

## Costs elsewhere, measured

- phasegen bench (schematic, npath_core's drivers as its load; build/signoff/hold/pg/),
  fclk 1.75 GHz:

| | a0 | a2 | a3 |
|---|---|---|---|
| tt: gap / gap_max / eo_width / skew (ps) | 22.6 / 24.2 / 1.74 / 0.034 | 24.1 / 25.6 / 1.72 / 0.035 | 26.0 / 27.5 / 1.70 / 0.036 |
| ss_hot: gap / gap_max / eo_width / skew / skew_fall (ps) | 32.1 / 51.8 / 60.1 / 4.71 / 13.05 | 40.9 / 55.1 / 65.4 / 4.77 / 13.52 | 46.5 / 62.2 / 73.9 / 4.93 / 14.16 |

  At ss_hot, 1.75 GHz, eo_width, skew and gap_max already miss (pending rows); the heavier
  driver input (phasegen's load per phase 15.8 -> 23.1 -> 30.1 fF) moves eo_width by +5.3 ps
  (a2) and +13.8 ps (a3). At tt every row holds.
- power-down leakage of the ten drivers (phase held low, one line's op at ff_hot x 10;
  build/hold/diag/leak.py): a0 1.02 uA, a2 1.53 uA, a3 2.04 uA (tt: 0.02-0.03 uA). The
  powerdown row at ff_hot (limit 10 uA, pending at 12.59) loses 0.5 uA (a2) or 1.0 uA (a3).
- supply power while mixing (limit 24 mW at tt, 12.59 now): +0.54 mW (a2), +1.05 mW (a3) for
  the ten gate lines at a 300 MHz LO.

## Verdict

Both attempts meet the row at all five corners on the schematic and on the estimate in the
present wiring: a2 with ~9% each side (0.098 to 0.137), a3 with 11-13% (0.100 to 0.133).
a2 costs half of a3 (gate load, phasegen input, power, leakage) and keeps the switch columns'
width (taller fingers only); a3 is the one that stays inside 0.09-0.15 with the taps' own
rppd as the source too (0.096 to 0.152 on the schematic, ~0.093 to ~0.147 extracted),
which is what HRR sees in the whole circuit.


## Costs

Per phase line, from build/hold/diag/edge.py (driver, six switches, 70 fF wire, one slot at a
300 MHz LO) and explore.py (gate charge of six switch gates 0 -> vdd, channel at 0.3 V):

| | a0 | a2 | a3 |
|---|---|---|---|
| six switch gates, fF (tt / ss / ff) | 71 / 65 / 78 | 143 / 130 / 157 | 208 / 190 / 230 |
| gate line with ~70 fF of wire, fF (tt) | ~142 | ~213 | ~278 |
| driver input: load on each phasegen output, fF (tt) | 15.8 | 23.1 | 30.1 |
| gate rise / fall 10-90%, ps (tt; ss_hot) | 62 / 48; 90 / 72 | 62 / 48; 89 / 70 | 62 / 47; 88 / 68 |
| ph -> gate delay rise / fall, ps (tt) | 88 / 91 | 87 / 91 | 86 / 90 |
| ten lines' supply power at 300 MHz LO, mW (tt; ff_hot) | 1.09; 1.39 | 1.62; 2.09 | 2.13; 2.76 |
| hold capacitor half, um x um (area) | 28.9 (1.00) | 29.3 (1.03) | 30.0 (1.08) |

## Not landed

Both attempts meet the row on the schematic, but each changes the drawn core (the
layout script, its DRC, LVS and extraction) and then every whole-circuit bench at
every corner, and each costs two locked or binding rows that already miss: the
power-down current at ff_hot (+0.5 uA for attempt 2, +1.0 uA for attempt 3, on
12.59 uA against 10) and phasegen's even/odd width at ss_hot, 1.75 GHz (+5.3 and
+13.8 ps on +60 ps). The mixer's HRR rows, which the hold fraction serves, hold at
every corner with the committed core (README). The row stays pending with these
attempts; attempt 2 is the one to take with a power-down fix that leaves room for it.
