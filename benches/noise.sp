* noise: the front end's noise at every sideband, for the noise figure estimate
* (stretch row noise.nf_db). Run by kabir.noise (a command bench), which includes the
* corner header and the cell netlists ahead of this deck and may override the
* `.param` lines below; with the block runs of kabir.blocks (the six-port, the
* switches' resistances, the hold capacitors) it folds this deck's noise through the
* switched network (kabir.noise, method and what it leaves out).
*
* ngspice has no periodic noise analysis and its devices are silent in transient, so
* the front end (LNA and taps) is taken as linear and time-invariant with every switch
* off (clock gate closed: the lines see their off-switch load, as in blk_taps), and
* its noise is measured here by .noise at the sidebands f = |fif + m flo|, |m| <= msb,
* that the switching folds onto IF:
*
* 1. op: every gate net low (checked by kabir.noise), and the absolute temperature.
* 2. EMF 1 V (AC): the open line voltages and lp, ln per volt of EMF at every sideband
*    (noise_emf_pos.raw: fif + m flo, m = 0..msb; noise_emf_neg.raw: m flo - fif,
*    m = 1..msb).
* 3. .noise with the EMF source as input, at the same frequencies:
*    output v(lp, ln): its input-referred density (inoise) is everything that reaches
*      the taps through the shared LNA outputs (the 50 ohm source, the LNA, and what
*      the taps put back on lp and ln), as a density at the EMF;
*    outputs v(ap, an), v(bp, bn), v(cp, cn): each tap's total differential output
*      noise (onoise), of which kabir.noise takes as the tap's own the part that the
*      first does not explain.
*    noise_<out>_<pos|neg>.raw, out = lpln, ab, bb, cb.
*
* kabir.noise folds, per sideband (uncorrelated between sidebands: the front end is
* time-invariant with the switches off), the noise through lp, ln as one source at the
* EMF, correlated across the three taps with each tap's own gain and phase; each tap's
* own noise (its total less that) independent between taps, differential on its two
* lines; and the sixty switches' 4kT/R_on while on (ideal slots). Figures: nf_db (DSB,
* source at 290 K, worst path), nf_ssb_db, the shares of the output noise
* (noise_lna_pct through lp, ln less the source, noise_fold_pct the source at other
* harmonics, noise_taps_pct, noise_switch_pct; the rest is the source at LO +- IF),
* cg_nf_db (the gain it divides by), nf_trunc_db (change from msb/2 to msb sidebands).
* Left out: the switches during their edges (edge times not measured; R_on constant
* while on); the taps' devices seeing the line ripple (time variance beyond the
* switches' load); the cross term between a tap's own sources and what they put on
* lp, ln; the lines' common-mode noise (cancels in the differential baseband only as
* the switches match); flicker of the switches (no DC through them) and the phase
* generator's noise (LO jitter, R_on noise from the gate drive); the 1 Gohm pin
* resistors; sidebands beyond msb. The hold capacitors have no noise of their own
* (their kT/C is the resistances' noise, which is folded).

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

* RF: 50 ohm source through a 100 pF board DC block; the EMF is the noise input.
Vemf emf 0 dc 0 ac 1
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

* Next stage's input bias: 1 Gohm from each baseband pin to vpin, as in the block runs
* (with every switch off the pins have no other DC path; without one the operating
* point failed at ss_cold with the extracted core, design notes). Their noise does
* not reach the lines through the off switches, and kabir.noise does not fold it.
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

* Absolute temperature of the run (K), for the switches' 4kT/R and the source's 4kTR.
Btk tk 0 V = temper + 273.15

.control
let npos = msb + 1
let fpos = msb*flo + fif
let fneg1 = flo - fif
let fneg = msb*flo - fif
op
write noise_op.raw v(vdd) v(tk) v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(xana.xcore.g0) v(xana.xcore.g1) v(xana.xcore.g2) v(xana.xcore.g3) v(xana.xcore.g4) v(xana.xcore.g5) v(xana.xcore.g6) v(xana.xcore.g7) v(xana.xcore.g8) v(xana.xcore.g9)
ac lin $&npos $&fif $&fpos
write noise_emf_pos.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(xana.lp) v(xana.ln)
ac lin $&msb $&fneg1 $&fneg
write noise_emf_neg.raw v(xana.ap) v(xana.an) v(xana.bp) v(xana.bn) v(xana.cp) v(xana.cn) v(xana.lp) v(xana.ln)
* Each noise analysis leaves the integrated plot current: `setplot previous` is its spectra.
noise v(xana.lp, xana.ln) vemf lin $&npos $&fif $&fpos
setplot previous
write noise_lpln_pos.raw onoise_spectrum inoise_spectrum
noise v(xana.lp, xana.ln) vemf lin $&msb $&fneg1 $&fneg
setplot previous
write noise_lpln_neg.raw onoise_spectrum inoise_spectrum
foreach t a b c
  noise v(xana.{$t}p, xana.{$t}n) vemf lin $&npos $&fif $&fpos
  setplot previous
  write noise_{$t}b_pos.raw onoise_spectrum inoise_spectrum
  noise v(xana.{$t}p, xana.{$t}n) vemf lin $&msb $&fneg1 $&fneg
  setplot previous
  write noise_{$t}b_neg.raw onoise_spectrum inoise_spectrum
end
.endc
.end
