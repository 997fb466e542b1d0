* blk_enable: the front end's start after bias_en rises, for the real-number model's
* enable path (kabir.model: tau_en). Block run; run by kabir.blocks' run_deck, which
* includes the corner header and the cell netlists ahead of this deck and may override
* the `.param` lines below.
*
* Defined start: the operating point with bias_en low (bias core, LNA header and taps
* off), the ring loaded, the clock gate closed and clk5 low, so no switch is on and the
* lines see their off-switch load, as in blk_taps. bias_en rises at ton (200 ps edge,
* 50 ohm) with an RF tone at LO+IF, EMF 20 mV peak, on from t = 0. kabir.model takes
* the envelope of tap B's differential line voltage, one RF period at a time, its first
* reach of 10% and of 90% of its final value (the mean of the last 20 ns), and from
* them a delayed first-order start: t_en (delay after bias_en's 50% point) and tau_en.
* At tt the envelope is flat from ~115 ns (the bias's start-up, ~50 ns, then the LNA
* and taps), so the run ends at 160 ns.
* Solver: gear, reltol 1e-3, KLU, 100 ps step cap (RF 315 MHz: ~32 points a period).

.param flo=300e6 fif=15e6 emf=0.02 vpin=0.25
.param ton=2n tstop=160n tstep=100p
.csparam tstop={tstop} tstep={tstep}

Vdd vdd 0 {vdd}

* Bench controls through 50 ohm: bias_en rising at ton, ring loaded, clock gate closed, clk5 low.
Vben ben_s 0 PWL(0 0 {ton} 0 {ton+200p} {vdd})
Rben ben_s bias_en 50
Vrl rl_s 0 {vdd}
Rrl rl_s ring_load 50
Vce ce_s 0 0
Rce ce_s clk_en 50
Vclk5 clk5_s 0 0
Rclk5 clk5_s clk5 50

* RF: the tone at LO+IF from a 50 ohm source through a 100 pF board DC block.
Vemf emf 0 dc 0 sin(0 {emf} {flo+fif})
Rsrc emf rfs 50
Cblk rfs rf_in 100p

* Trim code 1000 on all four trims (MSB first).
Vhi thi 0 {vdd}

xana vdd 0 rf_in clk5 bias_en ring_load clk_en
+ thi 0 0 0 thi 0 0 0 thi 0 0 0 thi 0 0 0
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n kabir_fold_analog

* Next stage: 0.5 pF from each baseband pin to ground, and its input bias (1 Gohm to
* vpin), as in blk_taps.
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

.options method=gear reltol=1e-3 klu
.control
op
write blk_enable_op.raw v(vdd) v(bias_en) v(xana.ph0) v(xana.ph1) v(xana.ph2) v(xana.ph3) v(xana.ph4) v(xana.ph5) v(xana.ph6) v(xana.ph7) v(xana.ph8) v(xana.ph9) v(xana.xcore.g0) v(xana.xcore.g1) v(xana.xcore.g2) v(xana.xcore.g3) v(xana.xcore.g4) v(xana.xcore.g5) v(xana.xcore.g6) v(xana.xcore.g7) v(xana.xcore.g8) v(xana.xcore.g9)
save v(vdd) v(bias_en) v(xana.bp) v(xana.bn)
tran $&tstep $&tstop 0 $&tstep
write blk_enable.raw v(vdd) v(bias_en) v(xana.bp) v(xana.bn)
.endc
.end
