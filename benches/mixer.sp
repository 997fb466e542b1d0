* mixer: the whole circuit with its sequencer, at LO 300 MHz (clk5 1.5 GHz), IF 15 MHz
*
* One start (rst_n, then en), then three RF tones in turn from one 50 ohm source at
* -30 dBm available (EMF 20 mV peak) through a 100 pF board DC block: LO+IF, 3LO+IF,
* 7LO+IF. The node `tone` carries the harmonic index of the tone applied (1, 3, 7);
* kabir.post finds the phase start on ph0 and takes one coherent IF period 100 ns after
* the phases start or the tone changes. Figures (kabir.post mixer): phase_err_deg,
* cg_db, hrr3_db, hrr7_db, pdc_mw, and settle_ns: the start is the enable (both clocks
* running, the LO+IF tone on from t = 0), so this run also gives the enable row: from en
* rising to the five-path envelope's last entry into +-1 dB of its final value, the
* final value its mean over the last 20 ns of the LO+IF tone (330-350 ns).
* emf and flo may be swept (signoff's `at`); the post reads them back from SIGNOFF_EMF
* and SIGNOFF_FLO.
* Baseband pins carry the next stage, 0.5 pF each to ground. Trims: code 1000.

* The levels above the leaves (signoff supplies the leaves).
.include cells/kabir_fold_analog.spice
.include cells/kabir_fold.spice

.param flo=300e6 fif=15e6 emf=0.02
.param t3=350n t7=525n
* The transient runs to 700 ns (tran line below): three tones of 175 ns each after ~175 ns of start.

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

* RF: tone marker, EMF, 50 ohm source, 100 pF board DC block.
Vtone tone 0 PWL(0 1 {t3} 1 {t3+10p} 3 {t7} 3 {t7+10p} 7)
Bemf emf 0 V = emf*sin(2*3.14159265358979*(v(tone) < 2 ? flo+fif : (v(tone) < 5 ? 3*flo+fif : 7*flo+fif))*time)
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
+ v(xdut.xana.ph0) v(tone) v(en) v(vdd) vdd#branch
tran 50p 700n 0 50p
let ph0 = v(xdut.xana.ph0)
let idd = -vdd#branch
write mixer.raw v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n) ph0 v(tone) v(en) v(vdd) idd
.endc
.end
