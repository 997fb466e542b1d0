* pause: clk5 stopped for 5 us in RUN, twice, then the phases resume in order (R2)
*
* phasegen driving npath_core as in benches/phasegen.sp (tap lines at the taps'
* common mode through rppd, 0.5 pF on each baseband pin), run at ff_hot, where the
* TSPC rings' dynamic nodes leak fastest. clk5 at fclk (1.5 GHz) from 50 ohm with
* 40 ps edges, built from bench sources in series: three bursts of PULSE (NP pulses
* each) and one PWL that holds it high.
*  - pause 1, clk5 held LOW for np clk5 periods (5 us): the state of a stopped LO
*    buffer and of phasegen's closed gate (gck low: ring A's flops precharged with
*    their outputs floating, ring B's evaluating);
*  - pause 2, clk5 held HIGH for 5 us: the other half, ring A evaluating and ring B's
*    outputs floating.
* Each hold starts and ends on a whole clock edge (no runt). The node `hold` marks
* the pauses. With no step limit the solver takes long steps through the paused
* windows (nothing switches there), so the 10 us cost little.
* Figures (python3 -m kabir.phases pause): pause_order_errors (phase rising edges out
* of the 0..9 order, or missing, after each restart and the ring's heal time of five
* clk5 periods), pause_windows (restarts measured: 2).

.param fclk=1.5e9 np=7500 nrun=30
* burst 1: from 2 ns, 27 + nrun pulses; hold low; burst 2: nrun pulses; hold high
* over np periods from the rising edge of what would be the next pulse; burst 3.
.param t1={2n + (27+nrun)/fclk}
.param t2={t1 + np/fclk}
.param t3={t2 + nrun/fclk}
.param t4={t3 + np/fclk - 0.5/fclk}
.param pw={0.5/fclk - 40p}
.csparam tstop={t4 + 0.5/fclk + nrun/fclk}

Vdd vdd 0 PWL(0 0 1n {vdd})
Vc1 clk5_s c1 PULSE(0 {vdd} 2n 40p 40p {pw} {1/fclk} {27+nrun})
Vc2 c1 c2 PULSE(0 {vdd} {t2} 40p 40p {pw} {1/fclk} {nrun})
Vc3 c2 c3 PWL(0 0 {t3} 0 {t3+40p} {vdd} {t4} {vdd} {t4+40p} 0)
Vc4 c3 0 PULSE(0 {vdd} {t4+0.5/fclk} 40p 40p {pw} {1/fclk} {nrun})
Rclk5 clk5_s clk5 50
Vhold hold 0 PWL(0 0 {t1} 0 {t1+1p} {vdd} {t2} {vdd} {t2+1p} 0 {t3} 0 {t3+1p} {vdd} {t4+40p} {vdd} {t4+41p} 0)
Vben ben_s 0 PWL(0 0 1.5n 0 1.7n {vdd})
Rben ben_s bias_en 50
Vrl rl_s 0 PWL(0 0 1n {vdd} 4n {vdd} 4.2n 0)
Rrl rl_s ring_load 50
Ven en_s 0 PWL(0 0 5n 0 5.2n {vdd})
Ren en_s clk_en 50

xpg vdd 0 clk5 bias_en ring_load clk_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 phasegen
xcore vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ap an bp bn cp cn
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n npath_core

* Tap lines: the taps' output common mode through their load resistance.
Vtcm tcm 0 0.28
Xrap ap tcm 0 rppd w=4u l=5.902u
Xran an tcm 0 rppd w=4u l=5.902u
Xrbp bp tcm 0 rppd w=4u l=5.902u
Xrbn bn tcm 0 rppd w=4u l=5.902u
Xrcp cp tcm 0 rppd w=4u l=5.902u
Xrcn cn tcm 0 rppd w=4u l=5.902u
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

.options method=gear reltol=1e-4
.control
save v(vdd) v(clk5) v(hold) v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4)
+ v(xcore.g5) v(xcore.g6) v(xcore.g7) v(xcore.g8) v(xcore.g9)
tran 1n $&tstop
write pause.raw v(vdd) v(clk5) v(hold) v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3)
+ v(xcore.g4) v(xcore.g5) v(xcore.g6) v(xcore.g7) v(xcore.g8) v(xcore.g9)
.endc
.end
