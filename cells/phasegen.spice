* phasegen: ten 1/10-duty phases from the 5 x LO clock (architecture "phasegen", R2, R8).
*
* clk5 -> NAND with bias_en (quiet in power-down) -> ck. clk_en (50 MHz domain) is
* synchronised by two static flops on ck (pg_dffr, cleared by ring_load), then a
* latch-based glitch-free gate (pg_latl, transparent while ck is low) opens the gated
* clock gck0 = NOT(ck AND en); the ring clock gck idles LOW when closed. run (the
* latched enable) holds every phase low while gated.
* Ring A: five rising-edge TSPC stages (pg_stage) on gck, A(x+1) <= A(x); stage 0 takes
* NOR(A0..A3) (NAND4 of the inverted outputs), so a lost or doubled token heals within
* five clocks. Ring B: five stages on gckb (the complement of gck, so they sample on
* gck's falling edge), B(x) <= A(x): B lags A by half a clock and never runs free.
* Clock split [R11]: gck and gckb come from gck0 through two branches of equal delay,
* so no inverter stands in one ring's clock path alone: true branch gck0 -> always-on
* transmission gate -> gt -> three inverters -> gck; complement branch gck0 ->
* inverter -> gc -> the same three inverters -> gckb (details at the devices).
* ring_load forces A0 = B0 = 1 and every other stage 0 through small force devices on
* each stage (pg_stage pins fqp/fqn/f2p/f2n).
* Outputs: ph(2x) = B(x-1) & A(x) & run, ph(2x+1) = A(x) & B(x) & run (NAND3 + inverter),
* each half a clock = one tenth of the LO period. ph(2x) rises on gck's rising edge
* (ring A) and falls on its falling edge (ring B), and the reverse for odd phases.
* The ring whose edge ends a phase always enters the NAND3 at its top input (a, at
* the output: the fastest release) and the one that starts it at the middle input
* (b) [R11]: even phases take B on a, odd phases A on a. So every phase starts
* through the same stack position and ends through the same one (widths equal), the
* fast end keeps a gap between consecutive phases, and each ring output drives one a
* and one b input. (All starts on a and ends on b overlapped the phases by 15 ps at
* tt; the first cut's A-on-a for both added ~10 ps to the even/odd width error.)
*
* Sizes. All L = 0.13 um. The unit inverter is Wn 1 / Wp 2 um (delay table
* docs/tables-delay.md, tools/delays.py). Sizes were set by transient runs of
* phasegen driving npath_core (benches/phasegen.sp) at tt, ss_cold and ff_cold at
* 1.5 and 1.75 GHz: the input path (NAND 2/2.5, inverter 3/5, gate NAND 4/4.5 um) as
* in the first cut; the split and ring clock drivers below; TSPC flops sized for ring
* B's half-clock capture at ss_cold 1.75 GHz (see pg_tspcr); NAND3 2.4/3 um and
* output inverters 2/4 um drive npath_core's driver input (3/6 um, ~14 fF).
* The stage-0 NAND4 is 4/4 um (first cut 2/0.5 um): with its 0.5 um pull-up, A0's
* input arrived after gck had fallen at ss_cold (368 ps after the edge, against
* ~237 ps for the other stages) and A0 fell 4.7 ps earlier than A1-A4, which cut
* phase 1 short by ~12 ps [R12] (design notes).
* Equal loads (same-parity edge skew): every A stage drives the next A stage, a B stage,
* two NAND3 inputs and, for stages 0-3, a NAND4 input; stage 4 carries a dummy NAND4
* input (XE4) and a dummy stage input (XD4) in their place. Every B stage drives two
* NAND3 inputs and two dummy stage inputs (XG, XH). So every ring stage sees the same
* load and every phase the same path. The two rings' flops are the same circuit and
* their clock drivers carry the same pins.
* Wire loads (plain capacitors, estimates): gck, gckb ~100 um of Metal2 (15 fF); each
* stage output ~20 um (3 fF); each phase output to npath_core ~50 um (7.5 fF).
*
* The cell library below (pg_*) is private to this block.
.subckt pg_inv a y vdd vss wn=1u wp=2u
Xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
Xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends pg_inv

.subckt pg_nand2 a b y vdd vss wn=1u wp=1u
Xna y a m vss sg13_lv_nmos w={wn} l=0.13u ng=1
Xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
Xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
Xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends pg_nand2

.subckt pg_nor2 a b y vdd vss wn=1u wp=2u
Xpa y a m vdd sg13_lv_pmos w={wp} l=0.13u ng=1
Xpb m b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
Xna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
Xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends pg_nor2

.subckt pg_nand3 a b c y vdd vss wn=1u wp=1u
Xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
Xnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u ng=1
Xnc m2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
Xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
Xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
Xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends pg_nand3

.subckt pg_nand4 a b c d y vdd vss wn=1u wp=0.5u
Xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
Xnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u ng=1
Xnc m2 c m3 vss sg13_lv_nmos w={wn} l=0.13u ng=1
Xnd m3 d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
Xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
Xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
Xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
Xpd y d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends pg_nand4

.subckt pg_tspcr d ck qb n2 vdd vss
* input latch: ring B samples ring A's outputs half a clock after they change, so
* n1 must settle in T/2 less A's clock-to-output and its inverter (~100 ps at ss_cold,
* 1.75 GHz): 8 um PMOS stack, 2 um NMOS (the first cut's 3/3/1 um and 6/6/2 um left
* ring B dead at ss_cold 1.75 GHz, benches/phasegen.sp)
Xm1 m1 d vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
Xm2 n1 ck m1 vdd sg13_lv_pmos w=8u l=0.13u ng=1
Xm3 n1 d vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* precharged stage: the 4 um stack discharges n2 (m7 and m9 gates, ~9 um) for the
* output rise (clock-to-output 113 ps rise / 96 ps fall at ss_cold)
Xm4 n2 ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xm5 n2 ck m2 vss sg13_lv_nmos w=4u l=0.13u ng=1
Xm6 m2 n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* output: 6 um PMOS / 3 um NMOS stack into ~25 um of gates (inverter, two NAND3)
Xm7 qb n2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
Xm8 qb ck m3 vss sg13_lv_nmos w=3u l=0.13u ng=1
Xm9 m3 n2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends pg_tspcr

.subckt pg_tspcrb d ck qb n2 vdd vss
* the same flop as pg_tspcr, for ring B (its own cell for the delay tables)
* input latch: ring B samples ring A's outputs half a clock after they change, so
* n1 must settle in T/2 less A's clock-to-output and its inverter (~100 ps at ss_cold,
* 1.75 GHz): 8 um PMOS stack, 2 um NMOS (the first cut's 3/3/1 um and 6/6/2 um left
* ring B dead at ss_cold 1.75 GHz, benches/phasegen.sp)
Xm1 m1 d vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
Xm2 n1 ck m1 vdd sg13_lv_pmos w=8u l=0.13u ng=1
Xm3 n1 d vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* precharged stage: the 4 um stack discharges n2 (m7 and m9 gates, ~9 um) for the
* output rise (clock-to-output 113 ps rise / 96 ps fall at ss_cold)
Xm4 n2 ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xm5 n2 ck m2 vss sg13_lv_nmos w=4u l=0.13u ng=1
Xm6 m2 n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* output: 6 um PMOS / 3 um NMOS stack into ~25 um of gates (inverter, two NAND3)
Xm7 qb n2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
Xm8 qb ck m3 vss sg13_lv_nmos w=3u l=0.13u ng=1
Xm9 m3 n2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends pg_tspcrb

.subckt pg_stage d ck q qi fqp fqn f2p f2n vdd vss
Xf d ck q n2 vdd vss pg_tspcr
* inverter 3/6 um: qi drives two 10 um stage inputs and a NAND4 input (FO ~2.5)
Xi q qi vdd vss pg_inv wn=3u wp=6u
Xfqp q fqp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xfqn q fqn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xf2p n2 f2p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xf2n n2 f2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Cw q vss 3f
.ends pg_stage

.subckt pg_stageb d ck q qi fqp fqn f2p f2n vdd vss
Xf d ck q n2 vdd vss pg_tspcrb
* inverter 3/6 um: qi drives two 10 um stage inputs and a NAND4 input (FO ~2.5)
Xi q qi vdd vss pg_inv wn=3u wp=6u
Xfqp q fqp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xfqn q fqn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xf2p n2 f2p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xf2n n2 f2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Cw q vss 3f
.ends pg_stageb


.subckt pg_dffr d ck rst rstb q vdd vss
Xc1 ck ckb vdd vss pg_inv wn=1u wp=2u
Xc2 ckb ckd vdd vss pg_inv wn=1u wp=2u
Xt1n d ckb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xt1p d ckd m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xmn m rstb mb vdd vss pg_nand2 wn=1u wp=1u
Xmf mb mf vdd vss pg_inv wn=0.15u wp=0.15u
Xt2n mf ckd m vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xt2p mf ckb m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
Xt3n mb ckd s vss sg13_lv_nmos w=1u l=0.13u ng=1
Xt3p mb ckb s vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xsn s rst q vdd vss pg_nor2 wn=1u wp=3u
Xsf q sf vdd vss pg_inv wn=0.15u wp=0.15u
Xt4n sf ckb s vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xt4p sf ckd s vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends pg_dffr

.subckt pg_latl d ck q lb vdd vss
Xc1 ck ckb vdd vss pg_inv wn=0.8u wp=1.6u
Xi1p1 i1 d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xi1p2 lb ck i1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xi1n2 lb ckb i2 vss sg13_lv_nmos w=2u l=0.13u ng=1
Xi1n1 i2 d vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xi2 lb l vdd vss pg_inv wn=0.3u wp=0.6u
Xf1p1 f1 l vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xf1p2 lb ckb f1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xf1n2 lb ck f2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xf1n1 f2 l vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xo lb q vdd vss pg_inv wn=1.5u wp=3u
.ends pg_latl

.subckt phasegen vdd vss clk5 bias_en ring_load clk_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
Xgi clk5 bias_en ckb0 vdd vss pg_nand2 wn=2u wp=2.5u
Xgb ckb0 ck vdd vss pg_inv wn=3u wp=5u
Xl1 ring_load rlb vdd vss pg_inv wn=0.5u wp=1u
Xl2 rlb rl vdd vss pg_inv wn=0.5u wp=1u
Xs1 clk_en ck rl rlb s1 vdd vss pg_dffr
Xs2 s1 ck rl rlb s2 vdd vss pg_dffr
Xgl s2 ck en_l enb vdd vss pg_latl
Xgn ck en_l gck0 vdd vss pg_nand2 wn=4u wp=4.5u
Xrb enb run vdd vss pg_inv wn=4u wp=8u
* Matched clock split [R11]. gck0 forks into an always-on transmission gate (true
* branch, gt) and an inverter (complement branch, gc), each into the same light load:
* a unit-1.5 inverter (Wn 1.5 / Wp 3 um) and a weak keeper pair (Wn 0.5 / Wp 1 um,
* unit/2) that holds gt and gc complementary. The gate and the inverter give the
* same delay into that load at tt (transient sweep of the inverter width against the
* gate, benches/phasegen.sp: inverter Wn 1.7 / Wp 3.4 um); with the fork at a light
* load both are short (delay inv FO2 tt 43.6 ps, ss_cold 68.4 ps, docs/tables-delay.md),
* so what is left of their mismatch at the other corners is a few ps.
* Each branch then has the same three inverters, tapered by ~2.7 (1.5/3, 4/7, 10/18 um;
* delay inv FO2 to FO4, tt 44-79 ps) into one ring each (five stage clock pins of
* 16.5 um, ~80 um of gate, plus 15 fF of wire): the ring A edge (gck rising) and the ring B edge (gckb
* rising) come through the same transitions of equal gates after the fork, so these
* stages add no offset between the rings at any corner. A weak cross-coupled pair
* (Wn 1 / Wp 2 um) on gck/gckb pulls the two final edges together.
Xtgn gck0 vdd gt vss sg13_lv_nmos w=2u l=0.13u ng=1
Xtgp gck0 vss gt vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xci gck0 gc vdd vss pg_inv wn=1.7u wp=3.4u
Xk1 gt gc vdd vss pg_inv wn=0.5u wp=1u
Xk2 gc gt vdd vss pg_inv wn=0.5u wp=1u
Xa1 gt ga1 vdd vss pg_inv wn=1.5u wp=3u
Xa2 ga1 ga2 vdd vss pg_inv wn=4u wp=7u
Xgo ga2 gck vdd vss pg_inv wn=10u wp=18u
Xb1 gc gb1 vdd vss pg_inv wn=1.5u wp=3u
Xb2 gb1 gb2 vdd vss pg_inv wn=4u wp=7u
Xgob gb2 gckb vdd vss pg_inv wn=10u wp=18u
Xk3 gck gckb vdd vss pg_inv wn=1u wp=2u
Xk4 gckb gck vdd vss pg_inv wn=1u wp=2u
Cw_gck gck vss 15f
Cw_gckb gckb vss 15f
* ring A (rising gck), ring B (rising gckb = falling gck)
XA0 d0 gck a0 ab0 rlb vss vdd vss vdd vss pg_stage
XA1 ab0 gck a1 ab1 vdd rl vdd vss vdd vss pg_stage
XA2 ab1 gck a2 ab2 vdd rl vdd vss vdd vss pg_stage
XA3 ab2 gck a3 ab3 vdd rl vdd vss vdd vss pg_stage
XA4 ab3 gck a4 ab4 vdd rl vdd vss vdd vss pg_stage
XN4 ab0 ab1 ab2 ab3 d0 vdd vss pg_nand4 wn=4u wp=4u
XD4p vdd ab4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
XD4n vss ab4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XE4p vdd ab4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XE4n vss ab4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XB0 ab0 gckb b0 bi0 vdd vss vdd rl vdd vss pg_stageb
XB1 ab1 gckb b1 bi1 vdd vss rlb vss vdd vss pg_stageb
XB2 ab2 gckb b2 bi2 vdd vss rlb vss vdd vss pg_stageb
XB3 ab3 gckb b3 bi3 vdd vss rlb vss vdd vss pg_stageb
XB4 ab4 gckb b4 bi4 vdd vss rlb vss vdd vss pg_stageb
XG0p vdd bi0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
XG0n vss bi0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XH0p vdd bi0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
XH0n vss bi0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XG1p vdd bi1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
XG1n vss bi1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XH1p vdd bi1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
XH1n vss bi1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XG2p vdd bi2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
XG2n vss bi2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XH2p vdd bi2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
XH2n vss bi2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XG3p vdd bi3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
XG3n vss bi3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XH3p vdd bi3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
XH3n vss bi3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XG4p vdd bi4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
XG4n vss bi4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XH4p vdd bi4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
XH4n vss bi4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* outputs
XP0 b4 a0 run n0 vdd vss pg_nand3 wn=2.4u wp=3u
XP1 a0 b0 run n1 vdd vss pg_nand3 wn=2.4u wp=3u
XP2 b0 a1 run n2 vdd vss pg_nand3 wn=2.4u wp=3u
XP3 a1 b1 run n3 vdd vss pg_nand3 wn=2.4u wp=3u
XP4 b1 a2 run n4 vdd vss pg_nand3 wn=2.4u wp=3u
XP5 a2 b2 run n5 vdd vss pg_nand3 wn=2.4u wp=3u
XP6 b2 a3 run n6 vdd vss pg_nand3 wn=2.4u wp=3u
XP7 a3 b3 run n7 vdd vss pg_nand3 wn=2.4u wp=3u
XP8 b3 a4 run n8 vdd vss pg_nand3 wn=2.4u wp=3u
XP9 a4 b4 run n9 vdd vss pg_nand3 wn=2.4u wp=3u
XO0 n0 ph0 vdd vss pg_inv wn=2u wp=4u
XO1 n1 ph1 vdd vss pg_inv wn=2u wp=4u
XO2 n2 ph2 vdd vss pg_inv wn=2u wp=4u
XO3 n3 ph3 vdd vss pg_inv wn=2u wp=4u
XO4 n4 ph4 vdd vss pg_inv wn=2u wp=4u
XO5 n5 ph5 vdd vss pg_inv wn=2u wp=4u
XO6 n6 ph6 vdd vss pg_inv wn=2u wp=4u
XO7 n7 ph7 vdd vss pg_inv wn=2u wp=4u
XO8 n8 ph8 vdd vss pg_inv wn=2u wp=4u
XO9 n9 ph9 vdd vss pg_inv wn=2u wp=4u
Cw_ph0 ph0 vss 7.5f
Cw_ph1 ph1 vss 7.5f
Cw_ph2 ph2 vss 7.5f
Cw_ph3 ph3 vss 7.5f
Cw_ph4 ph4 vss 7.5f
Cw_ph5 ph5 vss 7.5f
Cw_ph6 ph6 vss 7.5f
Cw_ph7 ph7 vss 7.5f
Cw_ph8 ph8 vss 7.5f
Cw_ph9 ph9 vss 7.5f
.ends phasegen
