* lna: CG-CS balun from one input node, rppd loads set for equal gain.
*
* rf_in is the common-gate source and, through CC, the common-source gate.
*   lp = CG drain, in phase with rf_in:   v(lp)/v(rf_in) = +(gm+gmb)_cg * RCG'
*   ln = CS drain, inverted:              v(ln)/v(rf_in) = -gm_cs * RCS'   (x CC divider)
* (RCG', RCS': the loads in parallel with the taps' gate-bias resistors, AC-coupled.)
* Differential gain ~ 2 x 5 = 20 dB at 315 MHz.  Input: RS to vss in parallel with
* the CG's 1/(gm+gmb): RS 208 ohm (4.8 mS) + CG ~15 mS ~ 20 mS = 50 ohm.
*
* Bias, all from the bias block's constant-gm currents (gm x rppd holds):
*  CG: i_cg (50 uA) into MCGR, a 1/24 replica of MCG, whose source sits on RXR =
*      24 x RS.  MCG (gate i_cg) then carries 24 x 50 uA = 1.2 mA through RS, and
*      rf_in sits at 1.2 mA x 208 ohm = 0.25 V, the replica's source level, at every
*      corner (same rppd, same current density).
*  CS: i_cs (50 uA) into MCSR, a 1/32 replica of MCS; its gate node i_cs feeds the CS
*      gate through RB (rppd, 2.5 kohm).  MCS carries 32 x 50 uA = 1.6 mA.
* Time constants (enable budget, each <= 10 ns at tt):
*  CS gate: (RB + 1/gm(MCSR)) x (CC + Cgg(MCS)) ~ (2.5k + 2.1k) x 2.1 pF ~ 9.7 ns
*  CG gate: (RXR + 1/gm(MCGR)) x CDCG ~ (5.0k + 1.6k) x 1.5 pF ~ 9.9 ns
* Power at tt: (1.2 + 1.6) mA x 1.2 V = 3.4 mW (<= 5 mW); the 100 uA of bias
* current is the bias block's.
* Power-down: the bias block pulls i_cg and i_cs to vss, so i_cg, i_cs = 0 and both
* devices are off; rf_in returns to 0 V through RS.
*
.subckt lna vdd vss rf_in lp ln i_cg i_cs

* ---- common gate ----
* MCG: L 0.13 um, 100 um (24 fingers of 4.17 um), 1.2 mA: ID/W 12 uA/um,
* gmid nmos L=0.13 gm/ID=12.7 (between 12 and 14), gm ~ 15 mS, fT ~ 15 GHz
XMCG lp i_cg rf_in vss sg13_lv_nmos w=100u l=0.13u ng=24
* MCGR: one 4.17 um finger of MCG (1/24), 50 uA: same current density
XMCGR i_cg i_cg xr vss sg13_lv_nmos w=4.1667u l=0.13u ng=1
* RS: 208 ohm (rppd w 8 um: 32.4 ohm/um + 8.8 ohm ends, l 6.15 um); DC path of the CG
XRS rf_in vss vss rppd w=8u l=6.15u
* RXR = 24 x RS = 4.99 kohm (rppd w 1 um: 257 ohm/um + 70 ohm ends, l 19.15 um)
XRXR xr vss vss rppd w=1u l=19.15u
* CDCG: CG gate to AC ground; 1.5 pF (cap_cmim 31.6 x 31.6 um); Cgs(MCG)/CDCG ~ 6 %
XCDCG i_cg vss cap_cmim w=31.6u l=31.6u
* RCG: CG load, 400 ohm (rppd w 8 um, l 12.07 um); 1.2 mA drop 0.48 V
XRCG vdd lp vss rppd w=8u l=12.07u

* ---- common source ----
* MCS: L 0.13 um, 56 um (32 fingers of 1.75 um), 1.6 mA: ID/W 28.6 uA/um,
* gmid nmos L=0.13 gm/ID=9.5 (between 8 and 10), gm ~ 15 mS; narrower than MCG
* so that its gate (Cgg 1.6 fF/um, 90 fF + Miller) loads rf_in less
XMCS ln vgs vss vss sg13_lv_nmos w=56u l=0.13u ng=32
* MCSR: one 1.75 um finger (1/32 of MCS), 50 uA: same current density
XMCSR i_cs i_cs vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1
* RB: 2.5 kohm (rppd w 1 um, l 9.45 um); shunts rf_in by 2.5 k + 2.1 k: < 1.1 %
XRB i_cs vgs vss rppd w=1u l=9.45u
* CC: 2.0 pF (cap_cmim 36.5 x 36.5 um), ~10x the CS gate (Cgg + Miller ~ 0.2 pF);
* PLUS (top plate) on the high-impedance gate, MINUS on rf_in
XCC vgs rf_in cap_cmim w=36.5u l=36.5u
* RCS: CS load, 330 ohm (rppd w 8 um, l 9.91 um); 1.6 mA drop 0.53 V
XRCS vdd ln vss rppd w=8u l=9.91u

* ---- wire loads (estimated) ----
Cw_lp lp vss 15f ; ~100 um Metal2 to the taps' coupling capacitors at 0.15 fF/um
Cw_ln ln vss 15f ; ~100 um Metal2 to the taps' coupling capacitors at 0.15 fF/um
Cw_rf rf_in vss 6f ; ~40 um Metal3 from the pad to MCG/RS/CC at 0.15 fF/um
.ends lna
