* enable: enable to baseband within 1 dB of its final amplitude, whole circuit
*
* The whole circuit with its sequencer at LO 300 MHz (clk5 1.5 GHz), IF 15 MHz, the
* LO+IF tone from a 50 ohm source at -30 dBm available through a 100 pF board DC
* block, and both clocks running from the start. After reset, en rises at 5 ns;
* kabir.post enable takes the five-path envelope |sum_k v_k exp(-j 72k deg)|, averaged
* over one LO period, and prints settle_ns: from en rising to its last exit from
* +-1 dB of its final value (the mean over the last 20 ns, 340-360 ns: 40 ns after the
* row's 300 ns limit; the CI run of 828f54d, run to 480 ns, gave the same settle times
* within 0.1 ns and final values within 0.15% at every corner when cut at 360 ns).

* The levels above the leaves (signoff supplies the leaves).
.include cells/kabir_fold_analog.spice
.include cells/kabir_fold.spice

.param flo=300e6 fif=15e6 emf=0.02

* Supply (bench): ramped from 0 over 1 ns, so that the operating point is the
* unpowered circuit (the TSPC rings have no static operating point to solve for).
Vdd vdd 0 PWL(0 0 1n {vdd})

* Sequencer clock 50 MHz and controls: 0 to vdd, 200 ps edges, 50 ohm.
Vclk50 clk50_s 0 PULSE(0 {vdd} 3n 200p 200p 9.8n 20n)
Rclk50 clk50_s clk50 50
Vrst rst_s 0 PWL(0 0 4n 0 4.2n {vdd})
Rrst rst_s rst_n 50
Ven en_s 0 PWL(0 0 5n 0 5.2n {vdd})
Ren en_s en 50

* 5 x LO clock: 0 to vdd, 40 ps edges, 50 ohm.
Vclk5 clk5_s 0 PULSE(0 {vdd} 2n 40p 40p {0.5/(5*flo)-40p} {1/(5*flo)})
Rclk5 clk5_s clk5 50

* RF: the LO+IF tone, 50 ohm source, 100 pF board DC block.
Vemf emf 0 SIN(0 {emf} {flo+fif})
Rsrc emf rfs 50
Cblk rfs rf_in 100p

* Trim code 1000 on all four trims.
Vhi thi 0 PWL(0 0 1n {vdd})

xdut vdd 0 rf_in clk5 clk50 rst_n en
+ thi 0 0 0 thi 0 0 0 thi 0 0 0 thi 0 0 0
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n ready kabir_fold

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
Cready ready 0 10f

* Trapezoidal with reltol 1e-3 and a 50 ps step limit: ~22% fewer time points than
* gear with the same limits (the mixer bench at tt and ss_hot: 34.7k against 43.7k
* points at ss_hot), and this bench's figure is an envelope that settles to 1 dB, not
* an HRR (design notes, "Transient cost"; CI time: docs/ci-time.md).
.options method=trap reltol=1e-3 klu
.control
save v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n)
+ v(en) v(vdd)
tran 50p 360n 0 50p
write enable.raw v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n) v(en) v(vdd)
.endc
.end
