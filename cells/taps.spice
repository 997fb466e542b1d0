* taps: three resistively loaded differential PMOS pairs A, B, C fed from lp/ln
* through coupling capacitors; signal gm in the ratio 8:13:8 unit devices.
*
* Unit device: PMOS L 0.13 um, WU = 11 um (4 fingers of 2.75 um) at IU = 48 uA:
* ID/W 4.4 uA/um, gmid pmos L=0.13 gm/ID=14 (13.5 at tt in the circuit): gm_u 0.65 mS,
* fT 7 GHz.  IU is set by power (3 taps x 26 units x 48 uA = 3.75 mA) and by the
* output common mode 13 IU R0 = 0.25 V at tt (0.26 V at ss_hot, <= 0.3 V); with
* R0 = 400 ohm that leaves the unit tap at +3.4 dB from lp-ln at 315 MHz (gm_A R_A =
* 2.0, less 17 % for the units' output resistance at L 0.13 um and 10 % for the
* coupling divider), not the +6 dB of the budget (design notes).
* B = 13/8 x gain_0; A = kA x gain_0; C = kC x gain_0.
*
* [R1] every tap draws 13 units of current per side: A and C have eight signal
* units per side plus five bias-only units (gate on the input bias vbp, drain on
* the output, source on the tail), so all three taps have the same output common
* mode, drain capacitance and pole.
*
* [R6] compensation through the load: R_A = kA R0, R_C = kC R0 (parameters ka, kc).
* To keep CM_A = CM_0, tap A's tail is tail_0/kA and the extra current goes to its
* bias-only units, at the same current density J (same VSG) as every other unit:
*     8 WU + 5 W_bA = 13 WU / kA   =>   W_bA(total of 5) = (13/kA - 8) WU
*     I_side_A = J (13 WU / kA),  CM_A = I_side_A x kA R0 = 13 J WU R0 = CM_0
*     gm_A = gm(8 WU at J) (unchanged),  gain_A = gm_A x kA R0 = kA gain_0
* exactly, whatever the inversion level; likewise for C with kC.  The widths follow
* ka, kc; the finger counts keep every finger at ~2.75 um (units) and ~3 um (tails)
* and are set by hand with them: bias-only ng = round(4 (13/k - 8)), tail ng =
* round(100/k) (22, 18, 104, 96 for kA = 0.96, kC = 1.04; 25, 14, 110, 89 for 0.912,
* 1.128).  With stale counts at 0.912/1.128 the common modes spread 1.8-2.7 mV (finger
* width), with updated counts 0.05-0.4 mV (taps bench, tt/ss_hot/ff_hot).
* The rppd lengths carry the contact resistance b = 17.5 ohm (w 4 um: 64.8 ohm/um):
*     l_X = kX l0 + (kX - 1) lend,  lend = b/a = 0.2707 um  =>  R_X = kX R0 exactly.
*
* Tails: PMOS mirrors, L 0.5 um, 3 um fingers.  i_tu (50 uA, sunk by the bias block)
* sets diode MDU (12 um): tail_0 = 25 x 50 uA = 1.25 mA (300 um), ID/W 4.2 uA/um,
* gmid pmos L=0.5 gm/ID=8: Vdsat ~0.2 V, gm/gds 65 (VSD >= 0.39 V at every corner).  A: 300/kA um, C: 300/kC um
* from MDU; B: 300 um from MDC (i_tc).  Each pair's sources and n-well sit on its tail.
*
* Input coupling: tap X's gates see CC_X from lp/ln and RB_X to vbp.  A gate's input
* capacitance is Cgg plus the Miller term Cgd (1 + gate-to-drain gain), and B's gain
* is 1.69x A's, so B's per-unit input capacitance is 1.23x A's (measured; overlap
* capacitance is 0.39 fF/um of the 1.16 fF/um Cgg).  With CC in proportion to the
* units alone, B's divider was 2.3 % lower than A's and B/A read 1.654 for 1.693
* (design notes).  So CC_X follows each tap's own input capacitance:
*     CC_X = nX CU (1 + MU (G_X - 1)),  G_A = kA, G_B = 13/8, G_C = kC,
* MU = 0.34 (fitted to the simulated inputs), CU = 0.1825 pF: CC_A = 1.44 pF, ~10x
* the 8-unit input (0.15 pF); CC_B = 2.88 pF, CC_C = 1.48 pF.  Every tap then has
* the same divider (~0.90), and RB_X = 7.2 ns / CC_X gives every tap the same
* coupling time constant RB (CC + Cin) ~ 8 ns (9.7 ns at wcs) and the same
* high-pass corner (~20 MHz).
* vbp = 0.14 V at tt (125 uA x 1.08 kohm, from the i_tu mirror; 0.09 V ss_cold, 0.19 V
* ff_hot): the tails keep VSD >= 0.39 V and the pairs VSD >= 0.29 V at every corner; vbp
* scales with the output common mode (both I x R), so the pairs' VSD holds.
* ap, bp, cp (drains of the devices driven from ln) are in phase with lp.
* Power at tt: 3 x 1.25 mA + 0.1 mA (diodes) + 0.125 mA (vbp) ~ 4.0 mA, 4.8 mW.
*
* Headroom [R23, R29] (frontend bench, schematic, docs/runs/levels.md): at -30 dBm
* tap B, the 1.618 tap, swings 109-121 mV per side on V_R = 0.155 V (ss_cold) to
* 0.345 V (ff_hot) and A and C 63-69 and 77-85 mV; the taps' gains fall 0.15-0.61 dB
* at -30 dBm and 0.49-2.14 dB at -25 dBm, B most (the shared tail: A's and C's
* bias-only units take part of their pair's tail constraint; design notes, "Rejection
* against the input level"). The row tap_compression (+-0.1 dB at -30 dBm) is unmet
* with this cell; attempts in docs/runs/headroom-attempts.md.
.subckt taps vdd vss lp ln i_tu i_tc ap an bp bn cp cn
* ka, kc: the [R6] factors, from the closed form at typical (`python3 -m
* kabir.closedform`, nominal network a = 0.121: least squares on the HRR3 and HRR7
* residues gives kA = 0.912, kC = 1.128). A linear fit of the complex residues of three
* schematic transients of the front end and core with ideal phases (kA/kC = 0.96/1.04,
* 0.917/1.04, 0.917/1.193) predicts HRR3 63 dB and HRR7 52 dB at this point (notes).
* wu: the unit width; l0: the rppd
* length of R0 = 400 ohm at w 4 um (64.8 ohm/um x 5.902 um + 17.5 ohm ends); lend: the
* ends as a length; cu, mu, taurb: the coupling (see above)
.param ka=0.912 kc=1.128
.param wu=11u l0=5.902u lend=0.2707u
.param cu=0.1825p mu=0.34 taurb=7.2n
.param cca={8*cu*(1+mu*(ka-1))} ccb={13*cu*(1+mu*(13/8-1))} ccc={8*cu*(1+mu*(kc-1))}

* ---- input bias ----
* ten 3 um fingers of the i_tu mirror (2.5 x MDU, 125 uA) into RVB = 1.08 kohm (rppd
* w 2 um: 128.9 ohm/um + 35 ohm ends): vbp = 0.14 V at tt.  A mirror, not a divider
* from vdd: it stops in power-down (a 70 k / 10 k divider drew 16.5 uA there at
* ff_hot), and vbp = I x R tracks the output common mode I x R.  125 uA, not less:
* vbp sources the charge that the six coupling capacitors (11.6 pF) need after
* enable, when lp and ln fall from vdd to their levels; a 12.5 uA source took
* 560 ns to settle (design notes); with 125 uA the gates follow lp and ln (~145 ns to
* 2 % at tt, the LNA's bias lines).
XMVB vbp i_tu vdd vdd sg13_lv_pmos w=30u l=0.5u ng=10
XRVB vbp vss vss rppd w=2u l=8.11u
* 0.6 pF (cap_cmim 20 x 20 um): vbp at AC ground for the gates' common mode
XCVB vbp vss cap_cmim w=20u l=20u

* ---- tail mirrors (L 0.5 um, 3 um fingers) ----
XMDU i_tu i_tu vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4
XMDC i_tc i_tc vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4
XMTA ta i_tu vdd vdd sg13_lv_pmos w={300u/ka} l=0.5u ng=110
XMTB tb i_tc vdd vdd sg13_lv_pmos w=300u l=0.5u ng=100
XMTC tc i_tu vdd vdd sg13_lv_pmos w={300u/kc} l=0.5u ng=89

* ---- tap A: 8 signal units per side + 5 bias-only units (W_bA = (13/kA - 8) WU) ----
XMAP ap gan ta ta sg13_lv_pmos w={8*wu} l=0.13u ng=32
XMAN an gap ta ta sg13_lv_pmos w={8*wu} l=0.13u ng=32
XMAPB ap vbp ta ta sg13_lv_pmos w={(13/ka-8)*wu} l=0.13u ng=25
XMANB an vbp ta ta sg13_lv_pmos w={(13/ka-8)*wu} l=0.13u ng=25
* R_A = kA x 400 ohm
XRAP ap vss vss rppd w=4u l={ka*l0+(ka-1)*lend}
XRAN an vss vss rppd w=4u l={ka*l0+(ka-1)*lend}
* CC_A (cap_cmim square, 1.5 fF/um^2; PLUS on the gate); RB_A = 7.2 ns / CC_A
* (rppd w 1 um: 256.9 ohm/um + 70.2 ohm ends)
XCAP gap lp cap_cmim w={sqrt(cca/1.5e-3)} l={sqrt(cca/1.5e-3)}
XCAN gan ln cap_cmim w={sqrt(cca/1.5e-3)} l={sqrt(cca/1.5e-3)}
XRBAP gap vbp vss rppd w=1u l={(taurb/cca-70.2)/256.9*1e-6}
XRBAN gan vbp vss rppd w=1u l={(taurb/cca-70.2)/256.9*1e-6}

* ---- tap B: 13 signal units per side ----
XMBP bp gbn tb tb sg13_lv_pmos w={13*wu} l=0.13u ng=52
XMBN bn gbp tb tb sg13_lv_pmos w={13*wu} l=0.13u ng=52
* R_B = R0 = 400 ohm
XRBP bp vss vss rppd w=4u l={l0}
XRBN bn vss vss rppd w=4u l={l0}
XCBP gbp lp cap_cmim w={sqrt(ccb/1.5e-3)} l={sqrt(ccb/1.5e-3)}
XCBN gbn ln cap_cmim w={sqrt(ccb/1.5e-3)} l={sqrt(ccb/1.5e-3)}
XRBBP gbp vbp vss rppd w=1u l={(taurb/ccb-70.2)/256.9*1e-6}
XRBBN gbn vbp vss rppd w=1u l={(taurb/ccb-70.2)/256.9*1e-6}

* ---- tap C: 8 signal units per side + 5 bias-only units (W_bC = (13/kC - 8) WU) ----
XMCP cp gcn tc tc sg13_lv_pmos w={8*wu} l=0.13u ng=32
XMCN cn gcp tc tc sg13_lv_pmos w={8*wu} l=0.13u ng=32
XMCPB cp vbp tc tc sg13_lv_pmos w={(13/kc-8)*wu} l=0.13u ng=14
XMCNB cn vbp tc tc sg13_lv_pmos w={(13/kc-8)*wu} l=0.13u ng=14
* R_C = kC x 400 ohm
XRCP cp vss vss rppd w=4u l={kc*l0+(kc-1)*lend}
XRCN cn vss vss rppd w=4u l={kc*l0+(kc-1)*lend}
XCCP gcp lp cap_cmim w={sqrt(ccc/1.5e-3)} l={sqrt(ccc/1.5e-3)}
XCCN gcn ln cap_cmim w={sqrt(ccc/1.5e-3)} l={sqrt(ccc/1.5e-3)}
XRBCP gcp vbp vss rppd w=1u l={(taurb/ccc-70.2)/256.9*1e-6}
XRBCN gcn vbp vss rppd w=1u l={(taurb/ccc-70.2)/256.9*1e-6}

* ---- wire loads (estimated) ----
Cw_ap ap vss 7.5f ; ~50 um Metal2 from the load resistor to the block edge at 0.15 fF/um
Cw_an an vss 7.5f ; ~50 um Metal2 at 0.15 fF/um
Cw_bp bp vss 7.5f ; ~50 um Metal2 at 0.15 fF/um
Cw_bn bn vss 7.5f ; ~50 um Metal2 at 0.15 fF/um
Cw_cp cp vss 7.5f ; ~50 um Metal2 at 0.15 fF/um
Cw_cn cn vss 7.5f ; ~50 um Metal2 at 0.15 fF/um
.ends taps
