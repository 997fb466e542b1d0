* A synthetic kabir_fold_analog for the block-run tests: ideal parts with known values.
* Tap X: each line side from +-g_X/2 times v(rf_in) through R_th to C_line, on a common
* mode CM_X:  A g 2.0, R_th 300, C_line 200f, CM 0.25; B 3.2, 310, 280f, 0.26;
* C 2.1, 330, 220f, 0.24.  lp/ln = +-5 v(rf_in).  RF input 50 ohm to vss.
* Switch (phase s, tap index ti = 0/1/2 for A/B/C, side 0/1 for p/n): an ideal switch of
* R_on = 100 + 2 s + 10 ti + side ohm while gate g<s> is above 0.6 V, 1e12 times that off.
* Hold: path k floating 2.5 pF + 0.01 pF k; pin i (bb0p, bb0n, bb1p, ...) 0.05 pF + 0.001 pF i
* to ground.  Phases: ideal 40 ps ramps scaled by v(clk_en)/v(vdd), phase s rising at
* 0.5 ns + s T/10 + ER_s and falling at 0.5 ns + (s+1) T/10 + EF_s (T = 1/300 MHz), in ps:
* ER = 0 1.5 -2 0.5 3 -1 2 -0.5 1 -2.5
* EF = -1 2 0.5 -1.5 1 2.5 -2 0 1.5 -3
* each gate net g<s> follows ph<s> through 100 ohm (no load).

.subckt fake_pg vdd vss clk_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
Vp0 p0 vss PULSE(0 1 4.8e-10 40p 40p 2.92333333333e-10 3.33333333333e-09)
Bph0 ph0 vss V = v(clk_en,vss)*v(p0,vss)
Vp1 p1 vss PULSE(0 1 8.14833333333e-10 40p 40p 2.93833333333e-10 3.33333333333e-09)
Bph1 ph1 vss V = v(clk_en,vss)*v(p1,vss)
Vp2 p2 vss PULSE(0 1 1.14466666667e-09 40p 40p 2.95833333333e-10 3.33333333333e-09)
Bph2 ph2 vss V = v(clk_en,vss)*v(p2,vss)
Vp3 p3 vss PULSE(0 1 1.4805e-09 40p 40p 2.91333333333e-10 3.33333333333e-09)
Bph3 ph3 vss V = v(clk_en,vss)*v(p3,vss)
Vp4 p4 vss PULSE(0 1 1.81633333333e-09 40p 40p 2.91333333333e-10 3.33333333333e-09)
Bph4 ph4 vss V = v(clk_en,vss)*v(p4,vss)
Vp5 p5 vss PULSE(0 1 2.14566666667e-09 40p 40p 2.96833333333e-10 3.33333333333e-09)
Bph5 ph5 vss V = v(clk_en,vss)*v(p5,vss)
Vp6 p6 vss PULSE(0 1 2.482e-09 40p 40p 2.89333333333e-10 3.33333333333e-09)
Bph6 ph6 vss V = v(clk_en,vss)*v(p6,vss)
Vp7 p7 vss PULSE(0 1 2.81283333333e-09 40p 40p 2.93833333333e-10 3.33333333333e-09)
Bph7 ph7 vss V = v(clk_en,vss)*v(p7,vss)
Vp8 p8 vss PULSE(0 1 3.14766666667e-09 40p 40p 2.93833333333e-10 3.33333333333e-09)
Bph8 ph8 vss V = v(clk_en,vss)*v(p8,vss)
Vp9 p9 vss PULSE(0 1 3.4775e-09 40p 40p 2.92833333333e-10 3.33333333333e-09)
Bph9 ph9 vss V = v(clk_en,vss)*v(p9,vss)
.ends fake_pg

.subckt fake_core vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ap an bp bn cp cn
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n
Rg0 ph0 g0 100
Rg1 ph1 g1 100
Rg2 ph2 g2 100
Rg3 ph3 g3 100
Rg4 ph4 g4 100
Rg5 ph5 g5 100
Rg6 ph6 g6 100
Rg7 ph7 g7 100
Rg8 ph8 g8 100
Rg9 ph9 g9 100
B0ap ap bb0p I = v(ap,bb0p) * (v(g0,vss) > 0.6 ? 1 : 1e-12) / 100
B0an an bb0n I = v(an,bb0n) * (v(g0,vss) > 0.6 ? 1 : 1e-12) / 101
B0bp bp bb4p I = v(bp,bb4p) * (v(g0,vss) > 0.6 ? 1 : 1e-12) / 110
B0bn bn bb4n I = v(bn,bb4n) * (v(g0,vss) > 0.6 ? 1 : 1e-12) / 111
B0cp cp bb3p I = v(cp,bb3p) * (v(g0,vss) > 0.6 ? 1 : 1e-12) / 120
B0cn cn bb3n I = v(cn,bb3n) * (v(g0,vss) > 0.6 ? 1 : 1e-12) / 121
B1ap ap bb3n I = v(ap,bb3n) * (v(g1,vss) > 0.6 ? 1 : 1e-12) / 102
B1an an bb3p I = v(an,bb3p) * (v(g1,vss) > 0.6 ? 1 : 1e-12) / 103
B1bp bp bb2n I = v(bp,bb2n) * (v(g1,vss) > 0.6 ? 1 : 1e-12) / 112
B1bn bn bb2p I = v(bn,bb2p) * (v(g1,vss) > 0.6 ? 1 : 1e-12) / 113
B1cp cp bb1n I = v(cp,bb1n) * (v(g1,vss) > 0.6 ? 1 : 1e-12) / 122
B1cn cn bb1p I = v(cn,bb1p) * (v(g1,vss) > 0.6 ? 1 : 1e-12) / 123
B2ap ap bb1p I = v(ap,bb1p) * (v(g2,vss) > 0.6 ? 1 : 1e-12) / 104
B2an an bb1n I = v(an,bb1n) * (v(g2,vss) > 0.6 ? 1 : 1e-12) / 105
B2bp bp bb0p I = v(bp,bb0p) * (v(g2,vss) > 0.6 ? 1 : 1e-12) / 114
B2bn bn bb0n I = v(bn,bb0n) * (v(g2,vss) > 0.6 ? 1 : 1e-12) / 115
B2cp cp bb4p I = v(cp,bb4p) * (v(g2,vss) > 0.6 ? 1 : 1e-12) / 124
B2cn cn bb4n I = v(cn,bb4n) * (v(g2,vss) > 0.6 ? 1 : 1e-12) / 125
B3ap ap bb4n I = v(ap,bb4n) * (v(g3,vss) > 0.6 ? 1 : 1e-12) / 106
B3an an bb4p I = v(an,bb4p) * (v(g3,vss) > 0.6 ? 1 : 1e-12) / 107
B3bp bp bb3n I = v(bp,bb3n) * (v(g3,vss) > 0.6 ? 1 : 1e-12) / 116
B3bn bn bb3p I = v(bn,bb3p) * (v(g3,vss) > 0.6 ? 1 : 1e-12) / 117
B3cp cp bb2n I = v(cp,bb2n) * (v(g3,vss) > 0.6 ? 1 : 1e-12) / 126
B3cn cn bb2p I = v(cn,bb2p) * (v(g3,vss) > 0.6 ? 1 : 1e-12) / 127
B4ap ap bb2p I = v(ap,bb2p) * (v(g4,vss) > 0.6 ? 1 : 1e-12) / 108
B4an an bb2n I = v(an,bb2n) * (v(g4,vss) > 0.6 ? 1 : 1e-12) / 109
B4bp bp bb1p I = v(bp,bb1p) * (v(g4,vss) > 0.6 ? 1 : 1e-12) / 118
B4bn bn bb1n I = v(bn,bb1n) * (v(g4,vss) > 0.6 ? 1 : 1e-12) / 119
B4cp cp bb0p I = v(cp,bb0p) * (v(g4,vss) > 0.6 ? 1 : 1e-12) / 128
B4cn cn bb0n I = v(cn,bb0n) * (v(g4,vss) > 0.6 ? 1 : 1e-12) / 129
B5ap ap bb0n I = v(ap,bb0n) * (v(g5,vss) > 0.6 ? 1 : 1e-12) / 110
B5an an bb0p I = v(an,bb0p) * (v(g5,vss) > 0.6 ? 1 : 1e-12) / 111
B5bp bp bb4n I = v(bp,bb4n) * (v(g5,vss) > 0.6 ? 1 : 1e-12) / 120
B5bn bn bb4p I = v(bn,bb4p) * (v(g5,vss) > 0.6 ? 1 : 1e-12) / 121
B5cp cp bb3n I = v(cp,bb3n) * (v(g5,vss) > 0.6 ? 1 : 1e-12) / 130
B5cn cn bb3p I = v(cn,bb3p) * (v(g5,vss) > 0.6 ? 1 : 1e-12) / 131
B6ap ap bb3p I = v(ap,bb3p) * (v(g6,vss) > 0.6 ? 1 : 1e-12) / 112
B6an an bb3n I = v(an,bb3n) * (v(g6,vss) > 0.6 ? 1 : 1e-12) / 113
B6bp bp bb2p I = v(bp,bb2p) * (v(g6,vss) > 0.6 ? 1 : 1e-12) / 122
B6bn bn bb2n I = v(bn,bb2n) * (v(g6,vss) > 0.6 ? 1 : 1e-12) / 123
B6cp cp bb1p I = v(cp,bb1p) * (v(g6,vss) > 0.6 ? 1 : 1e-12) / 132
B6cn cn bb1n I = v(cn,bb1n) * (v(g6,vss) > 0.6 ? 1 : 1e-12) / 133
B7ap ap bb1n I = v(ap,bb1n) * (v(g7,vss) > 0.6 ? 1 : 1e-12) / 114
B7an an bb1p I = v(an,bb1p) * (v(g7,vss) > 0.6 ? 1 : 1e-12) / 115
B7bp bp bb0n I = v(bp,bb0n) * (v(g7,vss) > 0.6 ? 1 : 1e-12) / 124
B7bn bn bb0p I = v(bn,bb0p) * (v(g7,vss) > 0.6 ? 1 : 1e-12) / 125
B7cp cp bb4n I = v(cp,bb4n) * (v(g7,vss) > 0.6 ? 1 : 1e-12) / 134
B7cn cn bb4p I = v(cn,bb4p) * (v(g7,vss) > 0.6 ? 1 : 1e-12) / 135
B8ap ap bb4p I = v(ap,bb4p) * (v(g8,vss) > 0.6 ? 1 : 1e-12) / 116
B8an an bb4n I = v(an,bb4n) * (v(g8,vss) > 0.6 ? 1 : 1e-12) / 117
B8bp bp bb3p I = v(bp,bb3p) * (v(g8,vss) > 0.6 ? 1 : 1e-12) / 126
B8bn bn bb3n I = v(bn,bb3n) * (v(g8,vss) > 0.6 ? 1 : 1e-12) / 127
B8cp cp bb2p I = v(cp,bb2p) * (v(g8,vss) > 0.6 ? 1 : 1e-12) / 136
B8cn cn bb2n I = v(cn,bb2n) * (v(g8,vss) > 0.6 ? 1 : 1e-12) / 137
B9ap ap bb2n I = v(ap,bb2n) * (v(g9,vss) > 0.6 ? 1 : 1e-12) / 118
B9an an bb2p I = v(an,bb2p) * (v(g9,vss) > 0.6 ? 1 : 1e-12) / 119
B9bp bp bb1n I = v(bp,bb1n) * (v(g9,vss) > 0.6 ? 1 : 1e-12) / 128
B9bn bn bb1p I = v(bn,bb1p) * (v(g9,vss) > 0.6 ? 1 : 1e-12) / 129
B9cp cp bb0n I = v(cp,bb0n) * (v(g9,vss) > 0.6 ? 1 : 1e-12) / 138
B9cn cn bb0p I = v(cn,bb0p) * (v(g9,vss) > 0.6 ? 1 : 1e-12) / 139
Ch0 bb0p bb0n 2.5e-12
Ch1 bb1p bb1n 2.51e-12
Ch2 bb2p bb2n 2.52e-12
Ch3 bb3p bb3n 2.53e-12
Ch4 bb4p bb4n 2.54e-12
Cg_bb0p bb0p vss 5e-14
Cg_bb0n bb0n vss 5.1e-14
Cg_bb1p bb1p vss 5.2e-14
Cg_bb1n bb1n vss 5.3e-14
Cg_bb2p bb2p vss 5.4e-14
Cg_bb2n bb2n vss 5.5e-14
Cg_bb3p bb3p vss 5.6e-14
Cg_bb3n bb3n vss 5.7e-14
Cg_bb4p bb4p vss 5.8e-14
Cg_bb4n bb4n vss 5.9e-14
.ends fake_core

.subckt kabir_fold_analog vdd vss rf_in clk5 bias_en ring_load clk_en
+ trim_cg3 trim_cg2 trim_cg1 trim_cg0 trim_cs3 trim_cs2 trim_cs1 trim_cs0
+ trim_tu3 trim_tu2 trim_tu1 trim_tu0 trim_tc3 trim_tc2 trim_tc1 trim_tc0
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n
Rin rf_in vss 50
Elp lp vss rf_in vss 5
Eln ln vss rf_in vss -5
Vcma cma vss 0.25
Eap sap cma rf_in vss 1.0
Ean san cma rf_in vss -1.0
Rap sap ap 300.0
Ran san an 300.0
Cap ap vss 2e-13
Can an vss 2e-13
Vcmb cmb vss 0.26
Ebp sbp cmb rf_in vss 1.6
Ebn sbn cmb rf_in vss -1.6
Rbp sbp bp 310.0
Rbn sbn bn 310.0
Cbp bp vss 2.8e-13
Cbn bn vss 2.8e-13
Vcmc cmc vss 0.24
Ecp scp cmc rf_in vss 1.05
Ecn scn cmc rf_in vss -1.05
Rcp scp cp 330.0
Rcn scn cn 330.0
Ccp cp vss 2.2e-13
Ccn cn vss 2.2e-13
xpg vdd vss clk_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 fake_pg
xcore vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ap an bp bn cp cn
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n fake_core
.ends kabir_fold_analog
