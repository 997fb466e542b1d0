* lna: the LNA fed by the bias block and loaded by the taps (and they by npath_core)
*
* bias, lna, taps, npath_core in the architecture's order; trims tied to the rails
* (code 1000); RF from a 50 ohm source (EMF 1 V AC, 0 V DC) through the board's
* 100 pF DC block; the taps' lines loaded by npath_core with its phases tied low and
* the baseband pins by the next stage's 0.5 pF each.
*
* Figures
*  gain_db, gain_915_db, gain_2115_db   (v(lp)-v(ln))/v(rf_in) at 315, 915, 2115 MHz
*  gain_lp_db, gain_ln_db               v(lp)/v(rf_in) and v(ln)/v(rf_in) at 315 MHz
*  phase_err_deg                        180 deg minus the phase between lp and ln, 315 MHz
*  rin_ohm, rin_915_ohm, rin_2115_ohm   real part of the input impedance at rf_in
*  emf_gain_db                          (v(lp)-v(ln)) over the source EMF, 315 MHz
*  rf_dc_v, lp_dc_v, ln_dc_v            DC levels of rf_in (CG source), lp, ln
*  plna_mw                              supply power of the LNA block (its own source)

.param vdd=1.2
.option rshunt=1e12
* rshunt: 1 Tohm from every node gives the baseband nets a DC path while the switches
* are off; it changes nothing at 315 MHz

vdd_b vddb 0 {vdd}
vdd_l vddl 0 {vdd}
vdd_t vddt 0 {vdd}
xb vddb 0 vddb vddb 0 0 0 vddb 0 0 0 vddb 0 0 0 vddb 0 0 0 i_cg i_cs i_tu i_tc bias
* the LNA's power-down header on: its bias_en pin tied high
xl vddl 0 rf lp ln i_cg i_cs vddb lna
xt vddt 0 lp ln i_tu i_tc ap an bp bn cp cn taps
xc vddt 0 0 0 0 0 0 0 0 0 0 0 ap an bp bn cp cn b0p b0n b1p b1n b2p b2n b3p b3n b4p b4n npath_core
cl0p b0p 0 0.5p
cl0n b0n 0 0.5p
cl1p b1p 0 0.5p
cl1n b1n 0 0.5p
cl2p b2p 0 0.5p
cl2n b2n 0 0.5p
cl3p b3p 0 0.5p
cl3n b3n 0 0.5p
cl4p b4p 0 0.5p
cl4n b4n 0 0.5p
* RF source: 50 ohm, EMF 1 V AC, through the board's 100 pF DC block
vsrc src 0 dc 0 ac 1
rsrc src s1 50
cblk s1 rf 100p

.control
set num_threads=1
op
let vv = v(vddb)
let pl = -1e3*i(vdd_l)*vv
let rfdc = v(rf)
let lpdc = v(lp)
let lndc = v(ln)
echo "plna_mw = $&pl"
echo "rf_dc_v = $&rfdc"
echo "lp_dc_v = $&lpdc"
echo "ln_dc_v = $&lndc"
ac lin 7 315e6 2115e6
let d = v(lp) - v(ln)
let g = db(d/v(rf))
let glp = db(v(lp)/v(rf))
let gln = db(v(ln)/v(rf))
let pe = 180 - abs(180/pi*ph(v(lp)/v(ln)))
let ge = db(d)
let zin = v(rf)/(-i(vsrc))
let rin = real(zin)
meas ac gain_db find g at=315e6
meas ac gain_915_db find g at=915e6
meas ac gain_2115_db find g at=2115e6
meas ac gain_lp_db find glp at=315e6
meas ac gain_ln_db find gln at=315e6
meas ac phase_err_deg find pe at=315e6
meas ac rin_ohm find rin at=315e6
meas ac rin_915_ohm find rin at=915e6
meas ac rin_2115_ohm find rin at=2115e6
meas ac emf_gain_db find ge at=315e6
.endc
.end
