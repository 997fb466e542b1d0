* blk_edges: the ten switch gate edges (g0..g9) with the phases running, for the closed
* form's per-phase edge times. Block run; run by kabir.blocks, which includes the corner
* header and the cell netlists ahead of this deck and may override the `.param` lines.
*
* Defined start [R21]: an operating point with the bias on, the ring loaded (ring_load
* high: A0 = B0 = 1, every other stage 0), the clock gate closed (clk_en low) and clk5
* low, so every phase is low and no TSPC node is left to float; kabir.blocks checks it
* (blk_edges_op.raw: every phase and gate net low). With oponly=1 the deck stops there
* (the seed test reads one device quantity). Then
* clk5 starts (tck), ring_load falls (trl), clk_en rises (ten); the phases run within
* 8 clk5 periods (g0's first rise ~5.3 ns after ten at tt), and the run ends
* `periods` + 1.5 LO periods later: one LO period to settle (the first period's edges
* differ from the next by up to 0.08 ps, later ones by 0.003 ps where the steps land
* alike), `periods` measured, half a period for the last falls.
* Controls through 50 ohm with 200 ps edges; clk5 from 50 ohm with 40 ps edges (saved:
* the real-number model takes g0's delay from clk5's falling edge, kabir.model).
* Solver: gear, reltol 1e-4, KLU, 10 ps step cap (the steps are set by the truncation
* error, median 5.5 ps). Edge times to ~0.1 ps: at tt, four samples, one measured
* period (16.7 ns) against two (21.7 ns, sparse solver) moves the edges by <= 0.1 ps
* and HRR3/HRR7 by <= 0.05 dB, with 25% fewer time points and 0.72x the CPU; reltol
* 3e-4 moves them by 0.3 ps and 1e-3 by 1 ps (design notes, "Edge runs").

.param flo=300e6 fif=15e6 periods=1 vpin=0.25
.param tck=1n trl=2n ten=3n
.param tstop={ten + 8/(5*flo) + (periods + 1.5)/flo}
.param tstep=10p
.param oponly=0
.csparam tstop={tstop} tstep={tstep} oponly={oponly}

Vdd vdd 0 {vdd}

* Bench controls: 0 to vdd, 200 ps edges, 50 ohm.
Vben ben_s 0 {vdd}
Rben ben_s bias_en 50
Vrl rl_s 0 PWL(0 {vdd} {trl} {vdd} {trl+200p} 0)
Rrl rl_s ring_load 50
Vce ce_s 0 PWL(0 0 {ten} 0 {ten+200p} {vdd})
Rce ce_s clk_en 50

* 5 x LO clock: 0 to vdd, 40 ps edges, 50 ohm; low at the operating point.
Vclk5 clk5_s 0 PULSE(0 {vdd} {tck} 40p 40p {0.5/(5*flo)-40p} {1/(5*flo)})
Rclk5 clk5_s clk5 50

* RF: 50 ohm source (off) through a 100 pF board DC block.
Vemf emf 0 dc 0
Rsrc emf rfs 50
Cblk rfs rf_in 100p

* Trim code 1000 on all four trims (MSB first).
Vhi thi 0 {vdd}

xana vdd 0 rf_in clk5 bias_en ring_load clk_en
+ thi 0 0 0 thi 0 0 0 thi 0 0 0 thi 0 0 0
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n kabir_fold_analog

* Next stage: 0.5 pF from each baseband pin to ground.
Cl0p bb0p 0 0.5p
Cl0n bb0n 0 0.5p
Cl1p bb1p 0 0.5p
Cl1n bb1n 0 0.5p
Cl2p bb2p 0 0.5p
Cl2n bb2n 0 0.5p
Cl3p bb3p 0 0.5p
Cl3n bb3n 0 0.5p
Cl4p bb4p 0 0.5p
Cl4n bb4n 0 0.5p

* Next stage's input bias: 1 Gohm from each baseband pin to vpin, so that the pins have
* a DC level while every switch is off (without it the operating point at ss_cold fails:
* NaN at every node, 'timestep too small'); 1 nS, negligible against the hold
* capacitors at IF (0.3 mS) and against an on switch.
Vpin pin_cm 0 {vpin}
Rb0p bb0p pin_cm 1g
Rb0n bb0n pin_cm 1g
Rb1p bb1p pin_cm 1g
Rb1n bb1n pin_cm 1g
Rb2p bb2p pin_cm 1g
Rb2n bb2n pin_cm 1g
Rb3p bb3p pin_cm 1g
Rb3n bb3n pin_cm 1g
Rb4p bb4p pin_cm 1g
Rb4n bb4n pin_cm 1g

.options method=gear reltol=1e-4 klu
.control
op
write blk_edges_op.raw v(vdd) v(clk5) v(ring_load) v(clk_en) v(xana.ph0) v(xana.ph1) v(xana.ph2) v(xana.ph3) v(xana.ph4) v(xana.ph5) v(xana.ph6) v(xana.ph7) v(xana.ph8) v(xana.ph9) v(xana.xcore.g0) v(xana.xcore.g1) v(xana.xcore.g2) v(xana.xcore.g3) v(xana.xcore.g4) v(xana.xcore.g5) v(xana.xcore.g6) v(xana.xcore.g7) v(xana.xcore.g8) v(xana.xcore.g9)
if oponly = 0
save v(vdd) v(clk5) v(xana.xcore.g0) v(xana.xcore.g1) v(xana.xcore.g2) v(xana.xcore.g3) v(xana.xcore.g4) v(xana.xcore.g5) v(xana.xcore.g6) v(xana.xcore.g7) v(xana.xcore.g8) v(xana.xcore.g9)
tran $&tstep $&tstop 0 $&tstep
write blk_edges.raw v(vdd) v(clk5) v(xana.xcore.g0) v(xana.xcore.g1) v(xana.xcore.g2) v(xana.xcore.g3) v(xana.xcore.g4) v(xana.xcore.g5) v(xana.xcore.g6) v(xana.xcore.g7) v(xana.xcore.g8) v(xana.xcore.g9)
end
.endc
.end
