* iip3: in-band IIP3 from two tones near LO+IF (stretch row), whole circuit
*
* Two equal tones at LO+15 MHz and LO+22.5 MHz, each -34 dBm available from the
* 50 ohm source (EMF 12.62 mV peak each), through the 100 pF board DC block, at LO
* 300 MHz. -34 dBm per tone, where IM3 rises 3:1: between -34 and -30 dBm per tone IM3
* rises 2.86-2.91 dB per dB on every path (docs/runs/levels.md); at -25 dBm one tone alone
* compresses tap B by 1.0 dB (frontend bench, tt). kabir.post takes the level from
* $SIGNOFF_EMF where signoff sweeps emf (`make levels`), else this deck's
* (kabir.post.IIP3_EMF: change both). It takes one 133.3 ns period of the 7.5 MHz
* spacing, 100 ns after the phases start, and extrapolates IIP3 from the fundamental and the larger
* third-order product (2f1-f2 or 2f2-f1), worst path.

* The levels above the leaves (signoff supplies the leaves).
.include cells/kabir_fold_analog.spice
.include cells/kabir_fold.spice

.param flo=300e6 f1=15e6 f2=22.5e6 emf=0.012619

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

* RF: two tones in series, 50 ohm source, 100 pF board DC block.
Vemf1 emf1 0 SIN(0 {emf} {flo+f1})
Vemf2 emf emf1 SIN(0 {emf} {flo+f2})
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

* Gear with reltol 1e-3 and a 50 ps step limit: HRR within ~1 dB of reltol 1e-4 and
* a 10 ps limit on the switch core, at half the time (docs/design-notes.md).
.options method=gear reltol=1e-3 klu
.control
save v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n)
+ v(xdut.xana.ph0) v(vdd)
tran 50p 415n 0 50p
let ph0 = v(xdut.xana.ph0)
write iip3.raw v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n) ph0 v(vdd)
.endc
.end
