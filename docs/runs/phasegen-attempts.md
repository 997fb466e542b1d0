# Phase generator, attempts 2 and 3 at the even/odd width and same-parity skew rows

Runs of copies of `cells/phasegen.spice` (the cell as committed is attempt 1), each
driving the extracted npath_core in `benches/phasegen.sp` unchanged, with signoff's
corner header; figures by `python3 -m kabir.phases phasegen`. Scratch decks, not kept;
the cell of attempt 3b is the diff at the end. Not landed: the whole-circuit mixer
was verified at every corner on attempt 1 (README), and attempt 3b moves eo at tt
from +1.7 to +8.8 ps, so it needs that verification again. Rows: `eo_width`
(-10..+10 ps), `same_parity_skew` (<= 1 ps), at 0.85 and 1.75 GHz, every corner.

## Attempt 1 (committed cell), 1.75 GHz, slow corners

eo +51.1 ps at ss_cold, +60.1 ps at ss_hot; skew 3.71 and 4.71 ps; ff_hot -14.4 ps,
ff_cold -10.2 ps (phasegen bench in signoff, schematic core).

## Attempt 2: ring B reads ring A's precharged node n2

Cause (internal nodes at ss_cold, 1.75 GHz): ring A's output rises 113 ps after gck
(`delay tspcr 20f ss_cold: rise 153 ps`, docs/tables-delay.md) and its 3/6 um
inverter at fan-out ~3 takes 73 ps more, so ring B's data settles ~185 ps after the
edge and B's n1 crosses vdd/2 only 33 ps before gckb rises; B's clock-to-output is
then 144 ps against A's 113 ps. Change: one flop for both rings with its input latch
clocked on both sides (PMOS 3/3 um on ck, NMOS 1.5/1.5 um on ckn); ring B's input is
A's n2 (ready ~60 ps after gck); dummies XJ 3/1.5 um on B's n2, XG 3/1.5 and XH
4/4 um on B's inverter, XD4 3/1.5 um; a 0.3 um keeper (qi -> q) in every stage.
Clock-to-output 127.5 ps in both rings.

| 1.75 GHz | eo (ps) | skew rise / fall (ps) | gap (ps) | present |
|---|---|---|---|---|
| tt | -0.68 | 0.64 / 0.36 | 36.0 | 10 |
| ss_cold | -5.85 | 0.91 / 0.50 | 43.6 | 10 |
| ss_hot | -3.18 | 0.95 / 0.51 | 49.4 | 10 |
| ff_cold | **-11.91** | 0.44 / 0.28 | 25.0 | 10 |
| ff_hot | **-16.15** | 0.47 / 0.27 | 27.8 | 10 |

What is left is the clock split: gckb's rise against gck's rise less half a period is
+1.4 (ss_cold), +2.6 (ss_hot), +0.8 (tt), -5.3 (ff_cold), -7.4 ps (ff_hot). gck0 is
low 6-12 ps short of half a period (clk5's two edges pass opposite transitions of the
NAND2/INV/NAND2 input path), and the transmission-gate against inverter fork adds
+14 ps at ss_cold but +2 ps at ff_hot.

## Attempt 3 and 3b: a corner-flat delay in the complement fork; start-up fix

Attempt 3: `Xrc gcx gc rppd w=1u l=3.15u` (~880 ohm at 257 ohm/um + 70 ohm ends)
between the complement inverter and gc: against ~6 fF it delays by ~4.5 ps whatever
the MOS corner (1 kohm moved eo +8.7 ps at ff_hot and +10.4 ps at tt; 880 ohm
balances tt at +8.6 against ff_hot at -8.4). Attempt 3b adds a 0.3 um NMOS on n1
driven by rl on B1-B4 (without it ring B's floating latch loaded at random: at tt
and ff the first clock ran ph0 with ph1 and ph3 with ph2) and weakens the keeper to
0.15/0.5 um so that the force devices win during ring_load.

Rows marked a3 ran on attempt 3 and were not repeated on 3b (3b differs by at most
0.2 ps wherever both ran).

| corner | 0.85 GHz eo / skew r, f / gap (ps) | 1.75 GHz eo / skew r, f / gap (ps) | 1.5 GHz eo / skew r, f / gap (ps) |
|---|---|---|---|
| tt | +8.33 / 0.64, 0.36 / 35.3 (a3) | +8.77 / 0.64, 0.35 / 37.0 | +8.57 / 0.64, 0.35 / 35.8 (a3) |
| ss_cold | +7.36 / 0.97, 0.52 / 48.0 (a3) | +5.20 / 0.92, 0.53 / 44.1 (a3) | +7.22 / 0.86, 0.50 / 47.6 (a3) |
| ss_hot | **+10.32 / 1.019**, 0.55 / 53.5 (a3) | +9.21 / 0.92, 0.50 / 52.4 | not run |
| ff_cold | -4.21 / 0.43, 0.23 / 24.4 (a3) | -4.11 / 0.42, 0.25 / 24.8 (a3) | not run |
| ff_hot | -8.47 / 0.48, 0.27 / 27.3 (a3) | -8.00 / 0.47, 0.25 / 30.2 | not run |

Ten phases present and a gap >= 24 ps in every run. Pause bench at ff_hot (a3 and
a3b): pause_order_errors 0; during the 5 us holds at most two phases stay high (ph0
and ph1 with clk5 held low, ph1 and ph2 held high), against all ten by the end of
each hold with attempt 1. Still unmet: ss_hot at 0.85 GHz, eo by 0.3 ps and skew by
0.02 ps. The eo spread over the corners is ~19 ps (ff_hot -8.5 to ss_hot +10.3), so
no resistor value passes both ends with margin: the input clock path's duty error
is the root. The skew residue is g7 alone (+0.6 to +0.7 ps), which attempt 1 shows
too with the extracted core (+0.49 ps at tt): the core's g7 line is the suspect.

Not run: a conditional n2 keeper (PMOS 0.15/0.5 um, gate q) in both rings; a
duty-symmetric input path; g7 on the schematic core.

## The cell of attempt 3b against the committed cell

```diff
--- a/cells/phasegen.spice
+++ b/cells/phasegen.spice
@@ -9,10 +9,16 @@
 * NOR(A0..A3) (NAND4 of the inverted outputs), so a lost or doubled token heals within
 * five clocks. Ring B: five stages on gckb (the complement of gck, so they sample on
 * gck's falling edge), B(x) <= A(x): B lags A by half a clock and never runs free.
+* Ring B reads A(x) at A's precharged node n2(x) (low while A(x) = 1, from ~60 ps
+* after gck rises at ss_cold), not at A's output inverter (~185 ps): its input latch
+* has ~220 ps of its 286 ps half clock at 1.75 GHz to settle instead of ~100 ps.
+* Both rings use one flop (pg_tspcr) whose input latch is clocked by both clocks,
+* so ring B does not see A's n2 precharge after gck falls.
 * Clock split [R11]: gck and gckb come from gck0 through two branches of equal delay,
 * so no inverter stands in one ring's clock path alone: true branch gck0 -> always-on
 * transmission gate -> gt -> three inverters -> gck; complement branch gck0 ->
-* inverter -> gc -> the same three inverters -> gckb (details at the devices).
+* inverter -> 880 ohm rppd -> gc -> the same three inverters -> gckb (details at the
+* devices).
 * ring_load forces A0 = B0 = 1 and every other stage 0 through small force devices on
 * each stage (pg_stage pins fqp/fqn/f2p/f2n).
 * Outputs: ph(2x) = B(x-1) & A(x) & run, ph(2x+1) = A(x) & B(x) & run (NAND3 + inverter),
@@ -29,20 +35,23 @@
 * Sizes. All L = 0.13 um. The unit inverter is Wn 1 / Wp 2 um (delay table
 * docs/tables-delay.md, tools/delays.py). Sizes were set by transient runs of
 * phasegen driving npath_core (benches/phasegen.sp) at tt, ss_cold and ff_cold at
-* 1.5 and 1.75 GHz: the input path (NAND 2/2.5, inverter 3/5, gate NAND 4/4.5 um) as
-* in the first cut; the split and ring clock drivers below; TSPC flops sized for ring
-* B's half-clock capture at ss_cold 1.75 GHz (see pg_tspcr); NAND3 2.4/3 um and
+* 1.5 and 1.75 GHz, and at all five corners at 0.85 and 1.75 GHz for ring B's input
+* and the split resistor: the input path (NAND 2/2.5, inverter 3/5, gate NAND 4/4.5 um)
+* as in the first cut; the split and ring clock drivers below; TSPC flops sized for
+* ring B's half-clock capture at ss_cold 1.75 GHz (see pg_tspcr); NAND3 2.4/3 um and
 * output inverters 2/4 um drive npath_core's driver input (3/6 um, ~14 fF).
 * The stage-0 NAND4 is 4/4 um (first cut 2/0.5 um): with its 0.5 um pull-up, A0's
 * input arrived after gck had fallen at ss_cold (368 ps after the edge, against
 * ~237 ps for the other stages) and A0 fell 4.7 ps earlier than A1-A4, which cut
 * phase 1 short by ~12 ps [R12] (design notes).
-* Equal loads (same-parity edge skew): every A stage drives the next A stage, a B stage,
-* two NAND3 inputs and, for stages 0-3, a NAND4 input; stage 4 carries a dummy NAND4
-* input (XE4) and a dummy stage input (XD4) in their place. Every B stage drives two
-* NAND3 inputs and two dummy stage inputs (XG, XH). So every ring stage sees the same
-* load and every phase the same path. The two rings' flops are the same circuit and
-* their clock drivers carry the same pins.
+* Equal loads (same-parity edge skew and A against B): every stage output drives its
+* inverter, its keeper and two NAND3 inputs. Each A inverter drives the next A stage's
+* latch input (3/1.5 um) and, for stages 0-3, a NAND4 input (4/4 um); stage 4 carries
+* a dummy latch input (XD4) and a dummy NAND4 input (XE4) in their place; each B
+* inverter drives the same two dummies (XG 3/1.5, XH 4/4 um). Each A stage's n2 drives
+* a B stage's latch input; each B stage's n2 a dummy of it (XJ 3/1.5 um). The two
+* rings' flops are one circuit, each clock carries five flops' ck pins and five ckn
+* pins, and their clock drivers carry the same pins.
 * Wire loads (plain capacitors, estimates): gck, gckb ~100 um of Metal2 (15 fF); each
 * stage output ~20 um (3 fF); each phase output to npath_core ~50 um (7.5 fF).
 *
@@ -86,16 +95,29 @@
 Xpd y d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
 .ends pg_nand4
 
-.subckt pg_tspcr d ck qb n2 vdd vss
-* input latch: ring B samples ring A's outputs half a clock after they change, so
-* n1 must settle in T/2 less A's clock-to-output and its inverter (~100 ps at ss_cold,
-* 1.75 GHz): 8 um PMOS stack, 2 um NMOS (the first cut's 3/3/1 um and 6/6/2 um left
-* ring B dead at ss_cold 1.75 GHz, benches/phasegen.sp)
-Xm1 m1 d vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
-Xm2 n1 ck m1 vdd sg13_lv_pmos w=8u l=0.13u ng=1
-Xm3 n1 d vss vss sg13_lv_nmos w=2u l=0.13u ng=1
-* precharged stage: the 4 um stack discharges n2 (m7 and m9 gates, ~9 um) for the
-* output rise (clock-to-output 113 ps rise / 96 ps fall at ss_cold)
+.subckt pg_tspcr d ck ckn qb n2 f1n vdd vss
+* input latch, C2MOS: transparent while ck is low (PMOS stack, gate ck) and ckn is
+* high (NMOS stack, gate ckn), opaque while ck is high. Ring A (ck gck, ckn gckb) takes
+* the previous A stage's inverter; ring B (ck gckb, ckn gck) takes ring A's n2, which
+* holds its value from ~60 ps after gck rises at ss_cold, 1.75 GHz (A's output
+* through its inverter came ~185 ps after the edge: delay tspcr 20f ss_cold rise
+* 153 ps plus an inverter at FO ~3, docs/tables-delay.md; that left ring B's n1 ~30 ps
+* short of settled at its edge and its rising output 31 ps late). Now ring B's n1
+* crosses vdd/2 ~147 ps before its edge (phasegen bench, ss_cold, 1.75 GHz), so
+* 3/3 um PMOS and 1.5/1.5 um NMOS stacks (the first cut's 3/3/1 um) are enough, and
+* they load A's n2 with 4.5 um. The clocked NMOS (ckn = gck for ring B) closes as gck
+* falls, before A's n2 precharges, so ring B holds what A(x) was.
+Xm1 m1 d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
+Xm2 n1 ck m1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
+Xm3c n1 ckn m4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
+Xm3 m4 d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
+* ring_load: while the gate is closed (gck low) ring B's latch is opaque and n1
+* floats; f1n (rl on B1-B4, vss elsewhere) clears it so that B1-B4 load 0 (without
+* it the first clock after the gate opened ran ph0 with ph1 and ph3 with ph2 at tt)
+Xf1n n1 f1n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+* precharged stage: the 4 um stack discharges n2 (m7 and m9 gates, ~9 um, and one
+* 3/1.5 um latch input: ring B's on ring A, a dummy on ring B); clock-to-output
+* 127 ps rise / 98 ps fall at ss_cold in the ring, equal in A and B within 2.5 ps
 Xm4 n2 ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
 Xm5 n2 ck m2 vss sg13_lv_nmos w=4u l=0.13u ng=1
 Xm6 m2 n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
@@ -105,30 +127,16 @@
 Xm9 m3 n2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
 .ends pg_tspcr
 
-.subckt pg_tspcrb d ck qb n2 vdd vss
-* the same flop as pg_tspcr, for ring B (its own cell for the delay tables)
-* input latch: ring B samples ring A's outputs half a clock after they change, so
-* n1 must settle in T/2 less A's clock-to-output and its inverter (~100 ps at ss_cold,
-* 1.75 GHz): 8 um PMOS stack, 2 um NMOS (the first cut's 3/3/1 um and 6/6/2 um left
-* ring B dead at ss_cold 1.75 GHz, benches/phasegen.sp)
-Xm1 m1 d vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
-Xm2 n1 ck m1 vdd sg13_lv_pmos w=8u l=0.13u ng=1
-Xm3 n1 d vss vss sg13_lv_nmos w=2u l=0.13u ng=1
-* precharged stage: the 4 um stack discharges n2 (m7 and m9 gates, ~9 um) for the
-* output rise (clock-to-output 113 ps rise / 96 ps fall at ss_cold)
-Xm4 n2 ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
-Xm5 n2 ck m2 vss sg13_lv_nmos w=4u l=0.13u ng=1
-Xm6 m2 n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
-* output: 6 um PMOS / 3 um NMOS stack into ~25 um of gates (inverter, two NAND3)
-Xm7 qb n2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
-Xm8 qb ck m3 vss sg13_lv_nmos w=3u l=0.13u ng=1
-Xm9 m3 n2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
-.ends pg_tspcrb
-
-.subckt pg_stage d ck q qi fqp fqn f2p f2n vdd vss
-Xf d ck q n2 vdd vss pg_tspcr
-* inverter 3/6 um: qi drives two 10 um stage inputs and a NAND4 input (FO ~2.5)
+.subckt pg_stage d ck ckn q qi n2 fqp fqn f2p f2n f1n vdd vss
+* one flop cell for both rings: ring A on (gck, gckb), ring B on (gckb, gck)
+Xf d ck ckn q n2 f1n vdd vss pg_tspcr
+* inverter 3/6 um: qi drives one 4.5 um stage input and a NAND4 input (or dummies)
 Xi q qi vdd vss pg_inv wn=3u wp=6u
+* keeper: holds q while the flop's output stage is off (its clock low), e.g. ring B
+* with clk5 held high; 0.15/0.5 um, weaker than the 0.3/0.13 um force devices (so
+* ring_load sets q against it) and than the 6/3 um output stage
+XkN q qi vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
+XkP q qi vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
 Xfqp q fqp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
 Xfqn q fqn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
 Xf2p n2 f2p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
@@ -136,18 +144,6 @@
 Cw q vss 3f
 .ends pg_stage
 
-.subckt pg_stageb d ck q qi fqp fqn f2p f2n vdd vss
-Xf d ck q n2 vdd vss pg_tspcrb
-* inverter 3/6 um: qi drives two 10 um stage inputs and a NAND4 input (FO ~2.5)
-Xi q qi vdd vss pg_inv wn=3u wp=6u
-Xfqp q fqp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
-Xfqn q fqn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
-Xf2p n2 f2p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
-Xf2n n2 f2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
-Cw q vss 3f
-.ends pg_stageb
-
-
 .subckt pg_dffr d ck rst rstb q vdd vss
 Xc1 ck ckb vdd vss pg_inv wn=1u wp=2u
 Xc2 ckb ckd vdd vss pg_inv wn=1u wp=2u
@@ -203,9 +199,19 @@
 * rising) come through the same transitions of equal gates after the fork, so these
 * stages add no offset between the rings at any corner. A weak cross-coupled pair
 * (Wn 1 / Wp 2 um) on gck/gckb pulls the two final edges together.
+* What the split cannot match is the input path's duty distortion: gck0 stays low
+* 6-12 ps short of half a clk5 period (clk5 rising and falling pass opposite edges of
+* the same three gates), and the gate-against-inverter difference moves from +14 ps
+* (ss_cold) to +2 ps (ff_hot). Without Xrc ring B's edge came 1-3 ps late at ss and tt
+* and 5-7 ps early at ff (even/odd -16.1 ps at ff_hot, 1.75 GHz). Xrc (rppd, w 1 um,
+* l 3.15 um: 257 ohm/um + 70 ohm, ~880 ohm) delays ring B's edge by a resistance
+* against the ~6 fF at gc, ~4.5 ps at every corner (not scaled by the MOS corner like
+* an inverter's delay): 1 kohm moved even/odd by +8.7 ps at ff_hot and +10.4 ps at tt;
+* 880 ohm puts tt (+8.6 ps) and ff_hot (-8.4 ps) at equal margins.
 Xtgn gck0 vdd gt vss sg13_lv_nmos w=2u l=0.13u ng=1
 Xtgp gck0 vss gt vdd sg13_lv_pmos w=4u l=0.13u ng=1
-Xci gck0 gc vdd vss pg_inv wn=1.7u wp=3.4u
+Xci gck0 gcx vdd vss pg_inv wn=1.7u wp=3.4u
+Xrc gcx gc vss rppd w=1u l=3.15u
 Xk1 gt gc vdd vss pg_inv wn=0.5u wp=1u
 Xk2 gc gt vdd vss pg_inv wn=0.5u wp=1u
 Xa1 gt ga1 vdd vss pg_inv wn=1.5u wp=3u
@@ -218,42 +224,55 @@
 Xk4 gckb gck vdd vss pg_inv wn=1u wp=2u
 Cw_gck gck vss 15f
 Cw_gckb gckb vss 15f
-* ring A (rising gck), ring B (rising gckb = falling gck)
-XA0 d0 gck a0 ab0 rlb vss vdd vss vdd vss pg_stage
-XA1 ab0 gck a1 ab1 vdd rl vdd vss vdd vss pg_stage
-XA2 ab1 gck a2 ab2 vdd rl vdd vss vdd vss pg_stage
-XA3 ab2 gck a3 ab3 vdd rl vdd vss vdd vss pg_stage
-XA4 ab3 gck a4 ab4 vdd rl vdd vss vdd vss pg_stage
+* ring A (rising gck; latch input on gckb), ring B (rising gckb = falling gck; latch
+* input on gck), B(x) reading A(x)'s n2 (na0..na4)
+XA0 d0 gck gckb a0 ab0 na0 rlb vss vdd vss vss vdd vss pg_stage
+XA1 ab0 gck gckb a1 ab1 na1 vdd rl vdd vss vss vdd vss pg_stage
+XA2 ab1 gck gckb a2 ab2 na2 vdd rl vdd vss vss vdd vss pg_stage
+XA3 ab2 gck gckb a3 ab3 na3 vdd rl vdd vss vss vdd vss pg_stage
+XA4 ab3 gck gckb a4 ab4 na4 vdd rl vdd vss vss vdd vss pg_stage
 XN4 ab0 ab1 ab2 ab3 d0 vdd vss pg_nand4 wn=4u wp=4u
-XD4p vdd ab4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
-XD4n vss ab4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+XD4p vdd ab4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
+XD4n vss ab4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
 XE4p vdd ab4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
 XE4n vss ab4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
-XB0 ab0 gckb b0 bi0 vdd vss vdd rl vdd vss pg_stageb
-XB1 ab1 gckb b1 bi1 vdd vss rlb vss vdd vss pg_stageb
-XB2 ab2 gckb b2 bi2 vdd vss rlb vss vdd vss pg_stageb
-XB3 ab3 gckb b3 bi3 vdd vss rlb vss vdd vss pg_stageb
-XB4 ab4 gckb b4 bi4 vdd vss rlb vss vdd vss pg_stageb
-XG0p vdd bi0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
-XG0n vss bi0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
-XH0p vdd bi0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
-XH0n vss bi0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
-XG1p vdd bi1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
-XG1n vss bi1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
-XH1p vdd bi1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
-XH1n vss bi1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
-XG2p vdd bi2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
-XG2n vss bi2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
-XH2p vdd bi2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
-XH2n vss bi2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
-XG3p vdd bi3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
-XG3n vss bi3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
-XH3p vdd bi3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
-XH3n vss bi3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
-XG4p vdd bi4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
-XG4n vss bi4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
-XH4p vdd bi4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
-XH4n vss bi4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+XB0 na0 gckb gck b0 bi0 nb0 vdd vss vdd rl vss vdd vss pg_stage
+XB1 na1 gckb gck b1 bi1 nb1 vdd vss rlb vss rl vdd vss pg_stage
+XB2 na2 gckb gck b2 bi2 nb2 vdd vss rlb vss rl vdd vss pg_stage
+XB3 na3 gckb gck b3 bi3 nb3 vdd vss rlb vss rl vdd vss pg_stage
+XB4 na4 gckb gck b4 bi4 nb4 vdd vss rlb vss rl vdd vss pg_stage
+* B dummies: XG a latch input, XH a NAND4 input (as A's inverter drives), XJ a latch
+* input on n2 (as A's n2 drives ring B)
+XG0p vdd bi0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
+XG0n vss bi0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
+XH0p vdd bi0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
+XH0n vss bi0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
+XJ0p vdd nb0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
+XJ0n vss nb0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
+XG1p vdd bi1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
+XG1n vss bi1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
+XH1p vdd bi1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
+XH1n vss bi1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
+XJ1p vdd nb1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
+XJ1n vss nb1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
+XG2p vdd bi2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
+XG2n vss bi2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
+XH2p vdd bi2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
+XH2n vss bi2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
+XJ2p vdd nb2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
+XJ2n vss nb2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
+XG3p vdd bi3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
+XG3n vss bi3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
+XH3p vdd bi3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
+XH3n vss bi3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
+XJ3p vdd nb3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
+XJ3n vss nb3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
+XG4p vdd bi4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
+XG4n vss bi4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
+XH4p vdd bi4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
+XH4n vss bi4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
+XJ4p vdd nb4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
+XJ4n vss nb4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
 * outputs
 XP0 b4 a0 run n0 vdd vss pg_nand3 wn=2.4u wp=3u
 XP1 a0 b0 run n1 vdd vss pg_nand3 wn=2.4u wp=3u
```
