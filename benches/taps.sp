* taps: LNA + taps fed by the bias block, each loaded by its next stage
*
* bias, lna, taps, npath_core in the architecture's order; trims tied to the rails
* (code 1000); RF from a 50 ohm source (EMF 1 V AC, 0 V DC) through the board's
* 100 pF DC block; the tap lines loaded by npath_core with its phases tied low
* (switches off: the lines' drain and wire capacitance) and the baseband pins by
* the next stage's 0.5 pF each.
*
* Figures (tap X = a, b, c; differential; "from lp-ln" = (v(Xp)-v(Xn))/(v(lp)-v(ln)))
*  cm_a_v, cm_b_v, cm_c_v     each tap's output common mode (DC)
*  cm_spread_mv   max minus min of the six tap output DC levels (ap an bp bn cp cn), mV
*  cm_max_v       the highest of the three taps' common modes
*  switch_drive_v vdd minus cm_max_v: the gate drive left to the NMOS switches that
*                 follow (>= 0.75 V is the aim; the CM limit of 0.3 V is set for 1.08 V)
*  gain_X_db, gain_X_915_db, gain_X_2115_db   tap X's gain from lp-ln at 315, 915,
*                 2115 MHz (the LO+IF, 3LO+IF and 7LO+IF tones at LO 300 MHz)
*  ph_X_deg, ph_X_915_deg, ph_X_2115_deg      its phase, degrees
*  ratio_ba, ratio_ca          |gain_B| / |gain_A|, |gain_C| / |gain_A| at 315 MHz
*  ratio_ba_err_pct, ratio_ca_err_pct   each ratio against its design value, %: the
*                 cell's design is B = 13/8 gain_0, A = kA gain_0, C = kC gain_0 with
*                 kA = 0.912, kC = 1.128 (cells/taps.spice), so B/A = 13/(8 kA) = 1.7818
*                 and C/A = kC/kA = 1.2368; typed here, not read from the cell, so that
*                 a slip in the cell's units or loads moves the figure
*  rout_X_ohm, cout_X_ff (at 315 MHz) and rout_X_915_ohm ... cout_X_2115_ff: the tap
*                 line's impedance per side in differential mode, as R parallel C,
*                 tap plus line (npath_core, switches off), from a second AC run with
*                 the RF off and a differential test current into that tap's outputs
*  ptaps_mw       supply power of the taps block (its own supply source)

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
* test currents for the output impedance (off in the gain run)
iap 0 ap dc 0 ac 0
ian 0 an dc 0 ac 0
ibp 0 bp dc 0 ac 0
ibn 0 bn dc 0 ac 0
icp 0 cp dc 0 ac 0
icn 0 cn dc 0 ac 0

.control
set num_threads=1
op
let vv = v(vddb)
let cma = (v(ap)+v(an))/2
let cmb = (v(bp)+v(bn))/2
let cmc = (v(cp)+v(cn))/2
let lv = vector(6)
let lv[0] = v(ap)
let lv[1] = v(an)
let lv[2] = v(bp)
let lv[3] = v(bn)
let lv[4] = v(cp)
let lv[5] = v(cn)
let spread = 1e3*(vecmax(lv) - vecmin(lv))
let cms = vector(3)
let cms[0] = cma
let cms[1] = cmb
let cms[2] = cmc
let cmmax = vecmax(cms)
let pt = -1e3*i(vdd_t)*vv
echo "cm_a_v = $&cma"
echo "cm_b_v = $&cmb"
echo "cm_c_v = $&cmc"
echo "cm_spread_mv = $&spread"
echo "cm_max_v = $&cmmax"
let drv = vv - cmmax
echo "switch_drive_v = $&drv"
echo "ptaps_mw = $&pt"
ac lin 7 315e6 2115e6
let d = v(lp) - v(ln)
let ga = (v(ap) - v(an))/d
let gb = (v(bp) - v(bn))/d
let gc = (v(cp) - v(cn))/d
let ma = db(ga)
let mb = db(gb)
let mc = db(gc)
let pa = 180/pi*ph(ga)
let pb = 180/pi*ph(gb)
let pc = 180/pi*ph(gc)
let rba = mag(gb)/mag(ga)
let rca = mag(gc)/mag(ga)

meas ac gain_a_db find ma at=315e6
meas ac ph_a_deg find pa at=315e6
meas ac gain_a_915_db find ma at=915e6
meas ac ph_a_915_deg find pa at=915e6
meas ac gain_a_2115_db find ma at=2115e6
meas ac ph_a_2115_deg find pa at=2115e6
meas ac gain_b_db find mb at=315e6
meas ac ph_b_deg find pb at=315e6
meas ac gain_b_915_db find mb at=915e6
meas ac ph_b_915_deg find pb at=915e6
meas ac gain_b_2115_db find mb at=2115e6
meas ac ph_b_2115_deg find pb at=2115e6
meas ac gain_c_db find mc at=315e6
meas ac ph_c_deg find pc at=315e6
meas ac gain_c_915_db find mc at=915e6
meas ac ph_c_915_deg find pc at=915e6
meas ac gain_c_2115_db find mc at=2115e6
meas ac ph_c_2115_deg find pc at=2115e6
meas ac ratio_ba find rba at=315e6
meas ac ratio_ca find rca at=315e6
let ratio_ba_err_pct = 100*(ratio_ba/(13/(8*0.912)) - 1)
let ratio_ca_err_pct = 100*(ratio_ca/(1.128/0.912) - 1)
echo "ratio_ba_err_pct = $&ratio_ba_err_pct"
echo "ratio_ca_err_pct = $&ratio_ca_err_pct"
alter @vsrc[acmag] = 0
alter @iap[acmag] = 0.5
alter @ian[acmag] = -0.5
ac lin 7 315e6 2115e6
let ya = 1/(v(ap) - v(an))
let ra = 1/real(ya)
let ca = 1e15*imag(ya)/(2*pi*frequency)
meas ac rout_a_ohm find ra at=315e6
meas ac cout_a_ff find ca at=315e6
meas ac rout_a_915_ohm find ra at=915e6
meas ac cout_a_915_ff find ca at=915e6
meas ac rout_a_2115_ohm find ra at=2115e6
meas ac cout_a_2115_ff find ca at=2115e6
alter @iap[acmag] = 0
alter @ian[acmag] = 0
alter @ibp[acmag] = 0.5
alter @ibn[acmag] = -0.5
ac lin 7 315e6 2115e6
let yb = 1/(v(bp) - v(bn))
let rb = 1/real(yb)
let cb = 1e15*imag(yb)/(2*pi*frequency)
meas ac rout_b_ohm find rb at=315e6
meas ac cout_b_ff find cb at=315e6
meas ac rout_b_915_ohm find rb at=915e6
meas ac cout_b_915_ff find cb at=915e6
meas ac rout_b_2115_ohm find rb at=2115e6
meas ac cout_b_2115_ff find cb at=2115e6
alter @ibp[acmag] = 0
alter @ibn[acmag] = 0
alter @icp[acmag] = 0.5
alter @icn[acmag] = -0.5
ac lin 7 315e6 2115e6
let yc = 1/(v(cp) - v(cn))
let rc = 1/real(yc)
let cc = 1e15*imag(yc)/(2*pi*frequency)
meas ac rout_c_ohm find rc at=315e6
meas ac cout_c_ff find cc at=315e6
meas ac rout_c_915_ohm find rc at=915e6
meas ac cout_c_915_ff find cc at=915e6
meas ac rout_c_2115_ohm find rc at=2115e6
meas ac cout_c_2115_ff find cc at=2115e6
.endc
.end
