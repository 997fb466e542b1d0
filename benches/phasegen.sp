* phasegen: the phase generator driving npath_core, at one clk5 frequency (fclk)
*
* phasegen's ten phases drive npath_core's ten drivers and sixty switches (its real
* load); the edges are read at the ten switch gates xcore.g0..g9. The tap lines sit
* at the taps' output common mode (0.28 V) through the taps' load resistance (kit
* rppd, w 4 um, l 5.902 um: the taps' R0 ~ 400 ohm); each baseband pin carries the
* next stage, 0.5 pF to ground. No sequencer: bias_en, ring_load and clk_en are
* bench sources through 50 ohm with 200 ps edges; clk5 runs from 2 ns, 0 to vdd,
* 50 ohm, 40 ps edges, high for duty x its period.
*
* Sequence: supply ramp 0 -> vdd over 1 ns (the TSPC rings have no static operating
* point); bias_en rises at 1.5 ns; ring_load held until 4 ns; clk_en rises at 5 ns;
* the run lasts 36 clk5 periods from clk_en: ~4 to open the synchroniser and the
* gate, then ~6 LO periods, of which kabir.phases reads the last 4 whole ones.
*
* Parameters: fclk (clk5 frequency, Hz; the rows run it at 0.85e9 and 1.75e9) and
* duty (clk5 high time over its period). Figures (python3 -m kabir.phases):
* phases_present, gap_ps, gap_max_ps, eo_width_ps, skew_ps, skew_fall_ps, and per
* phase the edge offsets from the ideal grid.

.param fclk=1.75e9 duty=0.5
.csparam tstop={5n + 36/fclk}

Vdd vdd 0 PWL(0 0 1n {vdd})
* clk5, bias_en, ring_load, clk_en: bench sources through 50 ohm.
Vclk5 clk5_s 0 PULSE(0 {vdd} 2n 40p 40p {duty/fclk-40p} {1/fclk})
Rclk5 clk5_s clk5 50
Vben ben_s 0 PWL(0 0 1.5n 0 1.7n {vdd})
Rben ben_s bias_en 50
Vrl rl_s 0 PWL(0 0 1n {vdd} 4n {vdd} 4.2n 0)
Rrl rl_s ring_load 50
Ven en_s 0 PWL(0 0 5n 0 5.2n {vdd})
Ren en_s clk_en 50
* the clk5 frequency in GHz, for the post
Vfref fref 0 {fclk/1e9}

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
save v(vdd) v(fref) v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4)
+ v(xcore.g5) v(xcore.g6) v(xcore.g7) v(xcore.g8) v(xcore.g9)
tran 4p $&tstop 0 4p
write phasegen.raw v(vdd) v(fref) v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4)
+ v(xcore.g5) v(xcore.g6) v(xcore.g7) v(xcore.g8) v(xcore.g9)
.endc
.end
