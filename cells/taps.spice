* taps: three resistively loaded differential PMOS pairs A, B, C fed from lp/ln
* through coupling capacitors; signal gm in the ratio 8:13:8 unit devices.
*
* Unit device: PMOS L 0.13 um, WU = 11 um (4 fingers of 2.75 um) at IU = 46 uA:
* ID/W 4.2 uA/um, gmid pmos L=0.13 gm/ID=14: gm_u ~ 0.65 mS, fT 7 GHz, Cgg 1.33 fF/um.
* Unit tap A: differential gain = 8 gm_u x R0 = 8 x 0.65 mS x 400 ohm ~ 2 (+6 dB);
* B = 13/8 = 1.625 x A.  Output CM = 13 IU x R0 = 13 x 46 uA x 400 = 0.24 V at tt.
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
* exactly, whatever the inversion level; likewise for C with kC.
* The rppd lengths carry the contact resistance b = 17.5 ohm (w 4 um: 64.8 ohm/um):
*     l_X = kX l0 + (kX - 1) lend,  lend = b/a = 0.2707 um  =>  R_X = kX R0 exactly.
*
* Tails: PMOS mirrors, L 0.5 um, 3 um fingers.  i_tu (50 uA, sunk by the bias block)
* sets diode MDU (12 um): tail_0 = 24 x 50 uA = 1.2 mA (288 um), ID/W 4.2 uA/um,
* gmid pmos L=0.5 gm/ID=8: Vdsat ~0.2 V, gm/gds 70.  A: 288/kA um, C: 288/kC um
* from MDU; B: 288 um from MDC (i_tc).  Each pair's sources and n-well sit on its tail.
*
* Input: each gate through CC_X = nX x 0.18 pF (>= 10x the unit's input, 14 fF Cgg +
* Miller) from lp/ln, and through RB_X = 8 ns / CC_X to vbp: every tap has the same
* divider and the same high-pass corner, 1/(2 pi 8 ns) = 20 MHz.
* vbp = vdd/8 ~ 0.15 V from an rppd divider: keeps tail VSD >= 0.25 V at ss_cold and
* the pair's VSD >= 0.15 V at ff_hot.
* ap, bp, cp (drains of the devices driven from ln) are in phase with lp.
* Power at tt: 3 x 1.2 mA + 0.1 mA (diodes) + 15 uA (divider) ~ 3.7 mA, 4.5 mW.
*
.subckt taps vdd vss lp ln i_tu i_tc ap an bp bn cp cn
.param ka=0.96 kc=1.04
.param wu=11u l0=5.902u lend=0.2707u

* ---- input bias ----
* divider 70 k / 10 k (rppd w 0.5 um: 514 ohm/um + 140 ohm ends), 15 uA
XRVT vdd vbp vss rppd w=0.5u l=135.97u
XRVB vbp vss vss rppd w=0.5u l=19.19u
* 1.0 pF (cap_cmim 25.8 x 25.8 um): vbp at AC ground, tau = 8.75 k x 1 pF = 8.8 ns
XCVB vbp vss cap_cmim w=25.8u l=25.8u

* ---- tail mirrors (L 0.5 um, 3 um fingers) ----
XMDU i_tu i_tu vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4
XMDC i_tc i_tc vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4
XMTA ta i_tu vdd vdd sg13_lv_pmos w={288u/ka} l=0.5u ng=100
XMTB tb i_tc vdd vdd sg13_lv_pmos w=288u l=0.5u ng=96
XMTC tc i_tu vdd vdd sg13_lv_pmos w={288u/kc} l=0.5u ng=92

* ---- tap A: 8 signal units per side + 5 bias-only units (W_bA = (13/kA - 8) WU) ----
XMAP ap gan ta ta sg13_lv_pmos w={8*wu} l=0.13u ng=32
XMAN an gap ta ta sg13_lv_pmos w={8*wu} l=0.13u ng=32
XMAPB ap vbp ta ta sg13_lv_pmos w={(13/ka-8)*wu} l=0.13u ng=22
XMANB an vbp ta ta sg13_lv_pmos w={(13/ka-8)*wu} l=0.13u ng=22
XRAP ap vss vss rppd w=4u l={ka*l0+(ka-1)*lend}
XRAN an vss vss rppd w=4u l={ka*l0+(ka-1)*lend}
* CC_A = 8 x 0.18 pF = 1.44 pF (cap_cmim 31 x 31 um); RB_A = 5.56 kohm (rppd w 1 um, l 21.36 um)
XCAP gap lp cap_cmim w=31u l=31u
XCAN gan ln cap_cmim w=31u l=31u
XRBAP gap vbp vss rppd w=1u l=21.36u
XRBAN gan vbp vss rppd w=1u l=21.36u

* ---- tap B: 13 signal units per side ----
XMBP bp gbn tb tb sg13_lv_pmos w={13*wu} l=0.13u ng=52
XMBN bn gbp tb tb sg13_lv_pmos w={13*wu} l=0.13u ng=52
XRBP bp vss vss rppd w=4u l={l0}
XRBN bn vss vss rppd w=4u l={l0}
* CC_B = 13 x 0.18 pF = 2.34 pF (cap_cmim 39.5 x 39.5 um); RB_B = 3.42 kohm (l 13.04 um)
XCBP gbp lp cap_cmim w=39.5u l=39.5u
XCBN gbn ln cap_cmim w=39.5u l=39.5u
XRBBP gbp vbp vss rppd w=1u l=13.04u
XRBBN gbn vbp vss rppd w=1u l=13.04u

* ---- tap C: 8 signal units per side + 5 bias-only units (W_bC = (13/kC - 8) WU) ----
XMCP cp gcn tc tc sg13_lv_pmos w={8*wu} l=0.13u ng=32
XMCN cn gcp tc tc sg13_lv_pmos w={8*wu} l=0.13u ng=32
XMCPB cp vbp tc tc sg13_lv_pmos w={(13/kc-8)*wu} l=0.13u ng=18
XMCNB cn vbp tc tc sg13_lv_pmos w={(13/kc-8)*wu} l=0.13u ng=18
XRCP cp vss vss rppd w=4u l={kc*l0+(kc-1)*lend}
XRCN cn vss vss rppd w=4u l={kc*l0+(kc-1)*lend}
XCCP gcp lp cap_cmim w=31u l=31u
XCCN gcn ln cap_cmim w=31u l=31u
XRBCP gcp vbp vss rppd w=1u l=21.36u
XRBCN gcn vbp vss rppd w=1u l=21.36u

* ---- wire loads (estimated) ----
Cw_ap ap vss 7.5f ; ~50 um Metal2 from the load resistor to the block edge at 0.15 fF/um
Cw_an an vss 7.5f ; ~50 um Metal2 at 0.15 fF/um
Cw_bp bp vss 7.5f ; ~50 um Metal2 at 0.15 fF/um
Cw_bn bn vss 7.5f ; ~50 um Metal2 at 0.15 fF/um
Cw_cp cp vss 7.5f ; ~50 um Metal2 at 0.15 fF/um
Cw_cn cn vss 7.5f ; ~50 um Metal2 at 0.15 fF/um
.ends taps
