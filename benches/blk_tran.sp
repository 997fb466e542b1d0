* blk_tran: transient of the analog level (kabir_fold_analog) with sequencer-free bench
* controls, the RF tones in turn (LO+IF, 3LO+IF, 7LO+IF); the transistor side of the
* closed-form cross-checks (tools/crosscheck.py --perturb) and of the mismatch bench's
* per-sample transient (python3 -m kabir.mismatch --tran: two tones back to back, with
* t3=180n, t7 past the end and tstop=350n).
*
* Run by kabir.blocks.run_tran and kabir.mismatch.run_tran2, which include the corner
* header (models, temperature, `.param vdd`; with mismatch, `.option seed`) and the cell
* netlists ahead of this deck, and may override any `.param` below by a later `.param`
* line. With oponly=1 the deck stops after its operating point (the seed test reads one
* device quantity there).
*
* Start: an operating point with the bias on, the ring loaded (ring_load high) and the
* clock gate closed (clk_en low, clk5 low): every phase low, every TSPC stage forced;
* kabir.blocks checks it (every phase low). Then clk5 starts,
* ring_load falls, clk_en rises; the phases run within a few clk5 periods.
* Controls through 50 ohm with 200 ps edges; clk5 from 50 ohm with 40 ps edges.
* RF: one 50 ohm source at EMF `emf` (peak) through a 100 pF board DC block; the node
* `tone` carries the harmonic index of the tone applied (1, 3, 7). kabir.post mixer
* takes one coherent IF period 100 ns after the phases start or the tone changes.
* Baseband pins carry the next stage, 0.5 pF each. Trims: code 1000.
* Solver: gear, reltol 1e-3, KLU, 50 ps step cap (as benches/mixer.sp).

.param flo=300e6 fif=15e6 emf=0.02 vpin=0.25
.param tck=1n trl=2n ten=3n
.param t3=180n t7=355n tstop=525n
.param oponly=0
.csparam tstop={tstop} oponly={oponly}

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

* RF: tone marker, EMF, 50 ohm source, 100 pF board DC block.
Vtone tone 0 PWL(0 1 {t3} 1 {t3+10p} 3 {t7} 3 {t7+10p} 7)
Bemf emf 0 V = emf*sin(2*3.14159265358979*(v(tone) < 2 ? flo+fif : (v(tone) < 5 ? 3*flo+fif : 7*flo+fif))*time)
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

.options method=gear reltol=1e-3 klu
.control
op
write blk_tran_op.raw v(vdd) v(bias_en) v(ring_load) v(clk_en) v(clk5) v(xana.ph0) v(xana.ph1) v(xana.ph2) v(xana.ph3) v(xana.ph4) v(xana.ph5) v(xana.ph6) v(xana.ph7) v(xana.ph8) v(xana.ph9) v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn)
if oponly = 0
save v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n)
+ v(xana.ph0) v(tone) v(vdd) vdd#branch
tran 50p $&tstop 0 50p
let ph0 = v(xana.ph0)
let idd = -vdd#branch
write blk_tran.raw v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n) ph0 v(tone) v(vdd) idd
end
.endc
.end
