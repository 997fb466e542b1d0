* blk_hold: hold capacitors and each baseband pin's capacitance to ground, clock gate
* closed. Block run of the closed form; run by kabir.blocks, which includes the corner
* header and the cell netlists ahead of this deck and sets vcm to the tap common mode
* that blk_taps measured.
*
* Every baseband pin is driven by a bench source at vcm; .ac at fif with 1 V on the five
* p pins (blk_hold_p.raw), then on the five n pins (blk_hold_n.raw). With I the current
* a source delivers into its pin, C_hold,k = -Im(I_kn / V_kp) / w (and p <-> n), and
* C_gnd,kp = Im(I_kp / V_kp) / w - C_hold,k (switch junctions and overlaps, wire, the
* 0.5 pF load).

.param fif=15e6 vcm=0.25 vpin=0.25
.csparam fif={fif}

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

* Bench sources on the baseband pins at the tap common mode.
Vh_bb0p bb0p 0 dc {vcm} ac 0
Vh_bb0n bb0n 0 dc {vcm} ac 0
Vh_bb1p bb1p 0 dc {vcm} ac 0
Vh_bb1n bb1n 0 dc {vcm} ac 0
Vh_bb2p bb2p 0 dc {vcm} ac 0
Vh_bb2n bb2n 0 dc {vcm} ac 0
Vh_bb3p bb3p 0 dc {vcm} ac 0
Vh_bb3n bb3n 0 dc {vcm} ac 0
Vh_bb4p bb4p 0 dc {vcm} ac 0
Vh_bb4n bb4n 0 dc {vcm} ac 0

.control
op
write blk_hold_op.raw v(vdd) v(xana.xcore.g0) v(xana.xcore.g1) v(xana.xcore.g2) v(xana.xcore.g3) v(xana.xcore.g4) v(xana.xcore.g5) v(xana.xcore.g6) v(xana.xcore.g7) v(xana.xcore.g8) v(xana.xcore.g9)
foreach side p n
  alter vh_bb0{$side} acmag=1
  alter vh_bb1{$side} acmag=1
  alter vh_bb2{$side} acmag=1
  alter vh_bb3{$side} acmag=1
  alter vh_bb4{$side} acmag=1
  ac lin 1 $&fif $&fif
  write blk_hold_{$side}.raw i(vh_bb0p) i(vh_bb0n) i(vh_bb1p) i(vh_bb1n) i(vh_bb2p) i(vh_bb2n) i(vh_bb3p) i(vh_bb3n) i(vh_bb4p) i(vh_bb4n)
  alter vh_bb0{$side} acmag=0
  alter vh_bb1{$side} acmag=0
  alter vh_bb2{$side} acmag=0
  alter vh_bb3{$side} acmag=0
  alter vh_bb4{$side} acmag=0
end
.endc
.end
