* frontend: the taps' headroom, each tap's swing and gain compression at LO+IF [R23, R29]
*
* bias, lna, taps, npath_core in the architecture's order, as in the taps bench; trims
* tied to the rails (code 1000); the tap lines loaded by npath_core with its phases
* tied low (switches off: the lines' drain and wire capacitance), the baseband pins by
* the next stage's 0.5 pF each. RF from a 50 ohm source through the board's 100 pF DC
* block: one tone at LO+IF (315 MHz) at three levels in turn, each from the operating
* point: EMF 2 mV (-50 dBm available, the small-signal reference), 20 mV (-30 dBm, the
* interface's level) and 35.6 mV (-25 dBm), written to frontend_EMF.raw. Each run is 100 ns: 36.5 ns for the
* coupling networks to settle (time constants <= 10 ns), then a window of 20 periods
* of the tone (63.49 ns), which kabir.post frontend transforms (bin 20).
*
* Figures (kabir.post frontend; tap X = a, b, c; levels 50, 30, 25 = -50, -30, -25 dBm):
*  gain_X_db        EMF to tap X's differential output at -50 dBm (small signal)
*  comp30_X_db, comp25_X_db   tap X's gain at -30 / -25 dBm minus its gain at -50 dBm
*                   (signed: negative is compression)
*  comp30_db, comp25_db       the one of the three taps farthest from 0 (signed)
*  swing30_X_mv, swing25_X_mv the fundamental's amplitude on one side of tap X, the
*                   larger of Xp and Xn, mV peak
*  vr_X_v           tap X's output common mode (the mean of Xp and Xn over the window)
*  headroom30_X     swing30_X_mv / vr_X_v / 1000: the v / V_R of the swing budget
*                   (a pair whose whole current flows in its load compresses by
*                   (3/32)(v / V_R)^2; A's and C's pairs share their tail with bias-only
*                   units, which the figure does not see: design notes, "Rejection
*                   against the input level")
*  gain_lna_db, comp30_lna_db, comp25_lna_db   the same for the LNA's output lp - ln
*                   (common to the three taps: it moves the gain, not the tap weights)

.param vdd=1.2 frf=315e6 emf=0.002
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
* RF source: 50 ohm, the tone from t = 0, through the board's 100 pF DC block
vsrc src 0 dc 0 sin(0 {emf} {frf})
rsrc src s1 50
cblk s1 rf 100p

* gear, reltol 1e-3 (the default), 10 ps step cap: at reltol 1e-4 the operating point
* needed ngspice's transient fallback at every corner; with 1e-3 it converges, and the
* figures agree within 0.001 dB (signoff sim at each corner)
.options method=gear
.control
set num_threads=1
alterparam emf = 0.002
reset
save v(lp) v(ln) v(ap) v(an) v(bp) v(bn) v(cp) v(cn)
tran 10p 100n 0 10p
write frontend_0.002.raw v(lp) v(ln) v(ap) v(an) v(bp) v(bn) v(cp) v(cn)
destroy all
alterparam emf = 0.02
reset
save v(lp) v(ln) v(ap) v(an) v(bp) v(bn) v(cp) v(cn)
tran 10p 100n 0 10p
write frontend_0.02.raw v(lp) v(ln) v(ap) v(an) v(bp) v(bn) v(cp) v(cn)
destroy all
alterparam emf = 0.0356
reset
save v(lp) v(ln) v(ap) v(an) v(bp) v(bn) v(cp) v(cn)
tran 10p 100n 0 10p
write frontend_0.0356.raw v(lp) v(ln) v(ap) v(an) v(bp) v(bn) v(cp) v(cn)
destroy all
.endc
.end
