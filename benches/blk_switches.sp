* blk_switches: R_on of the sixty switches, one phase's gate net driven at a time.
* Block run of the closed form; run by kabir.blocks, which includes the corner header
* and the cell netlists ahead of this deck.
*
* The ten switch gate nets (xana.xcore.g0..g9) are held by bench sources: phase s at
* vdd, the others at 0. With the clock gate closed the drivers hold them low too, so
* the bench sources set them against the drivers' output stages (the sources win).
* 1 A (AC, 1 kHz) into each of the six hold pins that phase s connects (switch map,
* architecture "Principle"; tests/test_blocks.py checks this deck against
* kabir.closedform.SWITCH_MAP). At 1 kHz the hold capacitors are open (~60 Mohm) and a
* pin's only path is its on switch, so R_on = Re(v(pin) - v(line)) / 1 A, at the tap
* common mode with the gate at the supply.

.param rfreq=1k vpin=0.25
.csparam rfreq={rfreq}

Vdd vdd 0 {vdd}

* Bench controls through 50 ohm: bias on, ring loaded, clock gate closed, clk5 low.
Vben ben_s 0 {vdd}
Rben ben_s bias_en 50
Vrl rl_s 0 {vdd}
Rrl rl_s ring_load 50
Vce ce_s 0 0
Rce ce_s clk_en 50
Vclk5 clk5_s 0 0
Rclk5 clk5_s clk5 50

* RF: 50 ohm source through a 100 pF board DC block; AC EMF off unless altered.
Vemf emf 0 dc 0 ac 0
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


* Bench sources on the ten gate nets (internal), and 1 A AC into the hold pins.
Vg0 xana.xcore.g0 0 dc 0
Vg1 xana.xcore.g1 0 dc 0
Vg2 xana.xcore.g2 0 dc 0
Vg3 xana.xcore.g3 0 dc 0
Vg4 xana.xcore.g4 0 dc 0
Vg5 xana.xcore.g5 0 dc 0
Vg6 xana.xcore.g6 0 dc 0
Vg7 xana.xcore.g7 0 dc 0
Vg8 xana.xcore.g8 0 dc 0
Vg9 xana.xcore.g9 0 dc 0
Ir_bb0p 0 bb0p dc 0 ac 0
Ir_bb0n 0 bb0n dc 0 ac 0
Ir_bb1p 0 bb1p dc 0 ac 0
Ir_bb1n 0 bb1n dc 0 ac 0
Ir_bb2p 0 bb2p dc 0 ac 0
Ir_bb2n 0 bb2n dc 0 ac 0
Ir_bb3p 0 bb3p dc 0 ac 0
Ir_bb3n 0 bb3n dc 0 ac 0
Ir_bb4p 0 bb4p dc 0 ac 0
Ir_bb4n 0 bb4n dc 0 ac 0

.control
op
let vddv = v(vdd)
set vddval = "$&vddv"
* phase 0: Ap->bb0p, An->bb0n, Bp->bb4p, Bn->bb4n, Cp->bb3p, Cn->bb3n
alter vg0 dc = $vddval
alter ir_bb0p acmag=1
alter ir_bb0n acmag=1
alter ir_bb4p acmag=1
alter ir_bb4n acmag=1
alter ir_bb3p acmag=1
alter ir_bb3n acmag=1
ac lin 1 $&rfreq $&rfreq
write blk_switches_ph0.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n)
alter ir_bb0p acmag=0
alter ir_bb0n acmag=0
alter ir_bb4p acmag=0
alter ir_bb4n acmag=0
alter ir_bb3p acmag=0
alter ir_bb3n acmag=0
alter vg0 dc = 0
* phase 1: Ap->bb3n, An->bb3p, Bp->bb2n, Bn->bb2p, Cp->bb1n, Cn->bb1p
alter vg1 dc = $vddval
alter ir_bb3n acmag=1
alter ir_bb3p acmag=1
alter ir_bb2n acmag=1
alter ir_bb2p acmag=1
alter ir_bb1n acmag=1
alter ir_bb1p acmag=1
ac lin 1 $&rfreq $&rfreq
write blk_switches_ph1.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n)
alter ir_bb3n acmag=0
alter ir_bb3p acmag=0
alter ir_bb2n acmag=0
alter ir_bb2p acmag=0
alter ir_bb1n acmag=0
alter ir_bb1p acmag=0
alter vg1 dc = 0
* phase 2: Ap->bb1p, An->bb1n, Bp->bb0p, Bn->bb0n, Cp->bb4p, Cn->bb4n
alter vg2 dc = $vddval
alter ir_bb1p acmag=1
alter ir_bb1n acmag=1
alter ir_bb0p acmag=1
alter ir_bb0n acmag=1
alter ir_bb4p acmag=1
alter ir_bb4n acmag=1
ac lin 1 $&rfreq $&rfreq
write blk_switches_ph2.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n)
alter ir_bb1p acmag=0
alter ir_bb1n acmag=0
alter ir_bb0p acmag=0
alter ir_bb0n acmag=0
alter ir_bb4p acmag=0
alter ir_bb4n acmag=0
alter vg2 dc = 0
* phase 3: Ap->bb4n, An->bb4p, Bp->bb3n, Bn->bb3p, Cp->bb2n, Cn->bb2p
alter vg3 dc = $vddval
alter ir_bb4n acmag=1
alter ir_bb4p acmag=1
alter ir_bb3n acmag=1
alter ir_bb3p acmag=1
alter ir_bb2n acmag=1
alter ir_bb2p acmag=1
ac lin 1 $&rfreq $&rfreq
write blk_switches_ph3.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n)
alter ir_bb4n acmag=0
alter ir_bb4p acmag=0
alter ir_bb3n acmag=0
alter ir_bb3p acmag=0
alter ir_bb2n acmag=0
alter ir_bb2p acmag=0
alter vg3 dc = 0
* phase 4: Ap->bb2p, An->bb2n, Bp->bb1p, Bn->bb1n, Cp->bb0p, Cn->bb0n
alter vg4 dc = $vddval
alter ir_bb2p acmag=1
alter ir_bb2n acmag=1
alter ir_bb1p acmag=1
alter ir_bb1n acmag=1
alter ir_bb0p acmag=1
alter ir_bb0n acmag=1
ac lin 1 $&rfreq $&rfreq
write blk_switches_ph4.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n)
alter ir_bb2p acmag=0
alter ir_bb2n acmag=0
alter ir_bb1p acmag=0
alter ir_bb1n acmag=0
alter ir_bb0p acmag=0
alter ir_bb0n acmag=0
alter vg4 dc = 0
* phase 5: Ap->bb0n, An->bb0p, Bp->bb4n, Bn->bb4p, Cp->bb3n, Cn->bb3p
alter vg5 dc = $vddval
alter ir_bb0n acmag=1
alter ir_bb0p acmag=1
alter ir_bb4n acmag=1
alter ir_bb4p acmag=1
alter ir_bb3n acmag=1
alter ir_bb3p acmag=1
ac lin 1 $&rfreq $&rfreq
write blk_switches_ph5.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n)
alter ir_bb0n acmag=0
alter ir_bb0p acmag=0
alter ir_bb4n acmag=0
alter ir_bb4p acmag=0
alter ir_bb3n acmag=0
alter ir_bb3p acmag=0
alter vg5 dc = 0
* phase 6: Ap->bb3p, An->bb3n, Bp->bb2p, Bn->bb2n, Cp->bb1p, Cn->bb1n
alter vg6 dc = $vddval
alter ir_bb3p acmag=1
alter ir_bb3n acmag=1
alter ir_bb2p acmag=1
alter ir_bb2n acmag=1
alter ir_bb1p acmag=1
alter ir_bb1n acmag=1
ac lin 1 $&rfreq $&rfreq
write blk_switches_ph6.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n)
alter ir_bb3p acmag=0
alter ir_bb3n acmag=0
alter ir_bb2p acmag=0
alter ir_bb2n acmag=0
alter ir_bb1p acmag=0
alter ir_bb1n acmag=0
alter vg6 dc = 0
* phase 7: Ap->bb1n, An->bb1p, Bp->bb0n, Bn->bb0p, Cp->bb4n, Cn->bb4p
alter vg7 dc = $vddval
alter ir_bb1n acmag=1
alter ir_bb1p acmag=1
alter ir_bb0n acmag=1
alter ir_bb0p acmag=1
alter ir_bb4n acmag=1
alter ir_bb4p acmag=1
ac lin 1 $&rfreq $&rfreq
write blk_switches_ph7.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n)
alter ir_bb1n acmag=0
alter ir_bb1p acmag=0
alter ir_bb0n acmag=0
alter ir_bb0p acmag=0
alter ir_bb4n acmag=0
alter ir_bb4p acmag=0
alter vg7 dc = 0
* phase 8: Ap->bb4p, An->bb4n, Bp->bb3p, Bn->bb3n, Cp->bb2p, Cn->bb2n
alter vg8 dc = $vddval
alter ir_bb4p acmag=1
alter ir_bb4n acmag=1
alter ir_bb3p acmag=1
alter ir_bb3n acmag=1
alter ir_bb2p acmag=1
alter ir_bb2n acmag=1
ac lin 1 $&rfreq $&rfreq
write blk_switches_ph8.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n)
alter ir_bb4p acmag=0
alter ir_bb4n acmag=0
alter ir_bb3p acmag=0
alter ir_bb3n acmag=0
alter ir_bb2p acmag=0
alter ir_bb2n acmag=0
alter vg8 dc = 0
* phase 9: Ap->bb2n, An->bb2p, Bp->bb1n, Bn->bb1p, Cp->bb0n, Cn->bb0p
alter vg9 dc = $vddval
alter ir_bb2n acmag=1
alter ir_bb2p acmag=1
alter ir_bb1n acmag=1
alter ir_bb1p acmag=1
alter ir_bb0n acmag=1
alter ir_bb0p acmag=1
ac lin 1 $&rfreq $&rfreq
write blk_switches_ph9.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n)
alter ir_bb2n acmag=0
alter ir_bb2p acmag=0
alter ir_bb1n acmag=0
alter ir_bb1p acmag=0
alter ir_bb0n acmag=0
alter ir_bb0p acmag=0
alter vg9 dc = 0
.endc
.end
