* blk_taps: the front end (LNA and taps) as a six-port seen from the tap lines
* ap, an, bp, bn, cp, cn, with the clock gate closed (every phase low: the lines see
* their off-switch load). Block run of the closed form [R10]; run by kabir.blocks,
* which includes the corner header and the cell netlists ahead of this deck and may
* override the `.param` lines below.
*
* 1. op: the tap common modes; every gate net must be low (checked by kabir.blocks).
* 2. EMF 1 V (AC) at the tones n flo + fif, n = 1..7: the open-circuit line voltages
*    per volt of EMF, single-ended (blk_taps_emf.raw).
* 3. 1 A (AC) into one line at a time, EMF 0, at every sideband fif + m flo,
*    m = 0..msb (blk_taps_z<line>_pos.raw) and |fif - m flo|, m = 1..msb
*    (blk_taps_z<line>_neg.raw): one column of the 6x6 impedance matrix Z per run;
*    kabir.blocks inverts Z for the admittance Y (negative sidebands: Y(-f) = conj Y(f)).
* msb: the highest sideband; beyond it the line capacitance leaves the rest negligible
* (kabir.closedform: the conversion matrix converges within 0.01 dB at msb = 80).

.param flo=300e6 fif=15e6 msb=80 vpin=0.25
.csparam flo={flo} fif={fif} msb={msb}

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

* Bench current sources on the six tap lines (internal nets), off unless altered.
Iz_ap 0 xana.ap dc 0 ac 0
Iz_an 0 xana.an dc 0 ac 0
Iz_bp 0 xana.bp dc 0 ac 0
Iz_bn 0 xana.bn dc 0 ac 0
Iz_cp 0 xana.cp dc 0 ac 0
Iz_cn 0 xana.cn dc 0 ac 0

.control
* sweep limits first, in the const plot, where every later plot sees them
let f1 = flo + fif
let f7 = 7*flo + fif
let npos = msb + 1
let fpos = msb*flo + fif
let fneg1 = flo - fif
let fneg = msb*flo - fif
op
write blk_taps_op.raw v(vdd) v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(xana.lp) v(xana.ln) v(xana.xcore.g0) v(xana.xcore.g1) v(xana.xcore.g2) v(xana.xcore.g3) v(xana.xcore.g4) v(xana.xcore.g5) v(xana.xcore.g6) v(xana.xcore.g7) v(xana.xcore.g8) v(xana.xcore.g9)
alter vemf acmag=1
ac lin 7 $&f1 $&f7
write blk_taps_emf.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(xana.lp) v(xana.ln)
alter vemf acmag=0
foreach ln ap an bp bn cp cn
  alter iz_{$ln} acmag=1
  ac lin $&npos $&fif $&fpos
  write blk_taps_z{$ln}_pos.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn)
  ac lin $&msb $&fneg1 $&fneg
  write blk_taps_z{$ln}_neg.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn)
  alter iz_{$ln} acmag=0
end
.endc
.end
