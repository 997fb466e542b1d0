* phasegen: ten 1/10-duty phases from the 5 x LO clock (architecture "phasegen", R2, R8).
*
* clk5 -> NAND with bias_en (quiet in power-down) -> ck. clk_en (50 MHz domain) is
* synchronised by two static flops on ck (pg_dffr, cleared by ring_load), then a
* latch-based glitch-free gate (pg_latl, transparent while ck is low) opens gck; gck
* idles LOW when closed. run (the latched enable) holds every phase low while gated.
* Ring A: five rising-edge TSPC stages (pg_stage) on gck, A(x+1) <= A(x); stage 0 takes
* NOR(A0..A3) (NAND4 of the inverted outputs), so a lost or doubled token heals within
* five clocks. Ring B: five stages on gckb (the inverse of gck, so they sample on gck's
* falling edge), B(x) <= A(x): B lags A by half a clock and never runs free.
* ring_load forces A0 = B0 = 1 and every other stage 0 through small force devices on
* each stage (pg_stage pins fqp/fqn/f2p/f2n).
* Outputs: ph(2x) = A(x) & B(x-1) & run, ph(2x+1) = A(x) & B(x) & run (NAND3 + inverter),
* each half a clock = one tenth of the LO period. ph(2x) rises on gck's rising edge
* (ring A) and falls on its falling edge (ring B), and the reverse for odd phases.
*
* Sizes. All L = 0.13 um. The unit inverter is Wn 1 / Wp 2 um (delay table
* docs/tables-delay.md, tools/delays.py). The stage, gate and output sizes were set by
* transient sweeps of phasegen driving npath_core at the five corners at 1.75 GHz (the
* fastest clock, where the margins are least): the clock path (NAND 2/2.5, inverters
* 3/5, 8/14, 6/12 um) carries ~40 fF of stage clock pins each way with ~30 ps edges;
* TSPC stages 1-3 um with a 5 um output PMOS so that A and B settle in under a quarter
* period at ss_cold; NAND3 2.4/3 um and output inverters 2/4 um drive npath_core's
* driver input (3/6 um, ~14 fF) with the gate fall faster than the next rise, so that
* consecutive phases do not overlap at the switch gates.
* Equal loads (same-parity edge skew): every A stage drives the next A stage, a B stage,
* two NAND3 inputs and, for stages 0-3, a NAND4 input; stage 4 carries a dummy NAND4
* input (XE4) and a dummy stage input (XD4) in their place. Every B stage drives two
* NAND3 inputs and two dummy stage inputs (XG, XH). So every ring stage sees the same
* load and every phase the same path.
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
Xm1 m1 d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xm2 n1 ck m1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xm3 n1 d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xm4 n2 ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xm5 n2 ck m2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
Xm6 m2 n1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
Xm7 qb n2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
Xm8 qb ck m3 vss sg13_lv_nmos w=2u l=0.13u ng=1
Xm9 m3 n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends pg_tspcr

.subckt pg_tspcrb d ck qb n2 vdd vss
Xm1 m1 d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xm2 n1 ck m1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
Xm3 n1 d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xm4 n2 ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xm5 n2 ck m2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
Xm6 m2 n1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
Xm7 qb n2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
Xm8 qb ck m3 vss sg13_lv_nmos w=2u l=0.13u ng=1
Xm9 m3 n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends pg_tspcrb

.subckt pg_stage d ck q qi fqp fqn f2p f2n vdd vss
Xf d ck q n2 vdd vss pg_tspcr
Xi q qi vdd vss pg_inv wn=1u wp=2u
Xfqp q fqp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xfqn q fqn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xf2p n2 f2p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xf2n n2 f2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Cw q vss 3f
.ends pg_stage

.subckt pg_stageb d ck q qi fqp fqn f2p f2n vdd vss
Xf d ck q n2 vdd vss pg_tspcrb
Xi q qi vdd vss pg_inv wn=1u wp=2u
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
Xgo gck0 gck vdd vss pg_inv wn=8u wp=14u
Xrb enb run vdd vss pg_inv wn=4u wp=8u
Cw_gck gck vss 15f
* ring A (rising gck), ring B (rising gckb = falling gck)
Xgc gck gckb vdd vss pg_inv wn=6u wp=12u
Cw_gckb gckb vss 15f
XA0 d0 gck a0 ab0 rlb vss vdd vss vdd vss pg_stage
XA1 ab0 gck a1 ab1 vdd rl vdd vss vdd vss pg_stage
XA2 ab1 gck a2 ab2 vdd rl vdd vss vdd vss pg_stage
XA3 ab2 gck a3 ab3 vdd rl vdd vss vdd vss pg_stage
XA4 ab3 gck a4 ab4 vdd rl vdd vss vdd vss pg_stage
XN4 ab0 ab1 ab2 ab3 d0 vdd vss pg_nand4 wn=2u wp=0.5u
XD4p vdd ab4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XD4n vss ab4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XE4p vdd ab4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XE4n vss ab4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XB0 ab0 gckb b0 bi0 vdd vss vdd rl vdd vss pg_stageb
XB1 ab1 gckb b1 bi1 vdd vss rlb vss vdd vss pg_stageb
XB2 ab2 gckb b2 bi2 vdd vss rlb vss vdd vss pg_stageb
XB3 ab3 gckb b3 bi3 vdd vss rlb vss vdd vss pg_stageb
XB4 ab4 gckb b4 bi4 vdd vss rlb vss vdd vss pg_stageb
XG0p vdd bi0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XG0n vss bi0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XH0p vdd bi0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XH0n vss bi0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XG1p vdd bi1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XG1n vss bi1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XH1p vdd bi1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XH1n vss bi1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XG2p vdd bi2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XG2n vss bi2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XH2p vdd bi2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XH2n vss bi2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XG3p vdd bi3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XG3n vss bi3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XH3p vdd bi3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XH3n vss bi3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XG4p vdd bi4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XG4n vss bi4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XH4p vdd bi4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XH4n vss bi4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* outputs
XP0 a0 b4 run n0 vdd vss pg_nand3 wn=2.4u wp=3u
XP1 a0 b0 run n1 vdd vss pg_nand3 wn=2.4u wp=3u
XP2 a1 b0 run n2 vdd vss pg_nand3 wn=2.4u wp=3u
XP3 a1 b1 run n3 vdd vss pg_nand3 wn=2.4u wp=3u
XP4 a2 b1 run n4 vdd vss pg_nand3 wn=2.4u wp=3u
XP5 a2 b2 run n5 vdd vss pg_nand3 wn=2.4u wp=3u
XP6 a3 b2 run n6 vdd vss pg_nand3 wn=2.4u wp=3u
XP7 a3 b3 run n7 vdd vss pg_nand3 wn=2.4u wp=3u
XP8 a4 b3 run n8 vdd vss pg_nand3 wn=2.4u wp=3u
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
