* lna: CG-CS balun from one input node, rppd loads set for equal gain.
*
* rf_in is the common-gate source and, through CC, the common-source gate.
*   lp = CG drain, in phase with rf_in:  v(lp)/v(rf_in) = +g_in,cg x Z_lp
*   ln = CS drain, inverted:             v(ln)/v(rf_in) = -k_cc x gm_cs x Z_ln
* g_in,cg = (gm+gmb+gds)/(1+gds R_lp) is the CG's input conductance; k_cc the CC
* divider.  Each side ~4.9 (13.8 dB), differential 19.7 dB at 315 MHz (tt); Z_lp, Z_ln
* hold the loads, the devices' output resistance, the taps' gate-bias resistors
* (AC-coupled) and ~0.6 pF of tap input capacitance each, so the gain rolls off:
* 16.5 dB at 915 MHz, 11.6 dB at 2115 MHz.
*
* Input: the CG source is held by an NMOS current sink (MSK), not a resistor, so
* nearly all the input conductance (1/50 ohm) is the CG's and turns into lp signal
* (a 208 ohm source resistor took 4.8 mS of the 20 mS: design notes).  Input
* resistance 55 ohm at 315 MHz (tt), 49-68 ohm over the corners.
*
* Bias, from the bias block's constant-gm currents (gm x rppd holds):
*  i_cg (50 uA) -> MSKR, a 1-finger replica of the sink MSK (30 fingers): the sink
*      carries 30 x 50 uA = 1.5 mA (1.33 mA at tt: MSK runs at VDS 0.27 V, MSKR at
*      0.40 V).  MSKC (3 fingers) copies 150 uA into the PMOS mirror MPD/MP2, which
*      feeds the CG gate replica MCGR (1/10 of MCG, same fingers) standing on RXR:
*      vcg = VGS(MCGR) + I x RXR, so rf_in, MCG's source, sits near RXR x 150 uA =
*      0.23 V (0.27 V at tt, 0.16 V at ss_cold, 0.38 V at ff_hot: I x R of a
*      constant-gm current moves with temperature).
*  i_cs (50 uA) -> MCSR, a 1/32 replica of MCS; its gate node feeds the CS gate
*      through RB.  MCS carries 32 x 50 uA = 1.6 mA (1.68 mA at tt).
*  Bleeders: MPB (5 x MPD, 0.8 mA at tt) and MPBS (6 x MPD, 1.0 mA) supply part of the
*      CG and CS DC currents, so the loads can be RCG = 650 and RCS = 950 ohm with the
*      drains at 0.85 V and 0.57 V (tt; CG VDS >= 0.39 V and CS VDS >= 0.45 V at every
*      corner without the header MPH; with it, 0.442 V at ss_hot, LNA bench).  The gain is gm x R, and without bleeders the DC drop capped the loads
*      at ~420 ohm (design notes).
* Operating point at tt (schematic): MCG gm 19.3 + gmb 2.0 mS, gds 1.1 mS; MCS gm
* 19.5 mS; MSK gds 1.3 mS; rf_in 0.27 V, lp 0.85 V, ln 0.57 V, vcg 0.73 V.
* Time constants (enable budget; each <= 10 ns at every corner, x1.21 at wcs):
*  sink gate i_cg:  1/gm(MSKR) x CDSK  ~ 1.4 k x 2.0 pF ~ 2.9 ns (slews 16 ns at 50 uA)
*  CG gate vcg:     (1/gm(MCGR) + RXR) x CDCG ~ (0.45 k + 1.5 k) x 3.3 pF ~ 6.4 ns
*  CS gate:         RB x (CC + Cgg(MCS)) ~ 1.5 k x 3.5 pF ~ 5.3 ns;
*                   1/gm(MCSR) x CDCS ~ 1.7 k x 1.0 pF ~ 1.7 ns
*  From bias_en to the LNA+taps RF gain within 1 dB: 98 ns at tt, 148 ns at ss_cold.
* Power at tt: (1.33 + 1.68 + 0.17 + 0.16) mA x 1.2 V = 4.0 mW (<= 5 mW); the 100 uA
* of bias current is the bias block's.
* Power-down: the bias block pulls i_cg and i_cs to vss, and bias_en low opens the
* header MPH above the whole block (below): 2.5 uA of leakage at ff_hot without it
* (MSK 1.0, MCS 0.8, MPD/MP2 0.7 uA), MPH's off current with it; rf_in floats low.
*
.subckt lna vdd vss rf_in lp ln i_cg i_cs bias_en

* ---- power-down header ----
* The LNA had no off state of its own: in power-down its gates sit at 0 V with the
* full supply across MCG/MSK (1.04 uA), MCS (0.78 uA) and the PMOS mirror MPD/MP2
* (0.70 uA), 2.5 uA at ff_hot by .op, and 5.9 uA in the powerdown bench's window,
* where rf_in (on the board's 100 pF) has not yet charged up by leakage and MCG sits at
* VGS +85 mV. Every device of the block now hangs from vddh, switched from vdd by MPH;
* in power-down vddh collapses and the block's leakage is MPH's own off current.
* MPH: PMOS L 0.26 um (off current x on resistance is least at L 0.26-0.5 um: at ff_hot
* 3.25 / 0.93 / 0.48 / 0.25 nA/um at L 0.13 / 0.18 / 0.26 / 0.5 um; R_on x W at ss_hot
* 2937 / 4071 / 5669 / 10227 ohm um, W = 10 um switch sweeps), 768 um (64 fingers of
* 12 um): R_on 7.4 ohm at ss_hot (~22 mV at the block's 2.9 mA: lp, ln 11 and 10 mV
* lower, gain -0.12 dB, LNA bench); off 0.37 uA at ff_hot
XMPH vddh en_bl vdd vdd sg13_lv_pmos w=768u l=0.26u ng=64
* en_bl = not bias_en, from vdd (not vddh); NMOS 4 um pulls MPH's ~1.8 pF gate low
* (~1.4 ns), PMOS 1 um holds it high in power-down
XMEIP en_bl bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMEIN en_bl bias_en vss vss sg13_lv_nmos w=4u l=0.13u

* ---- common gate ----
* MCG: L 0.18 um, 207 um (30 fingers of 6.9 um), 1.5 mA design (1.33 at tt): ID/W
* 6.4-7.2 uA/um, about gmid nmos L=0.13 gm/ID=14 with ID/W scaled by 0.13/0.18; at tt
* gm 19.3 + gmb 2.0 mS.  L 0.18 rather than 0.13: 1.3x the output resistance per unit
* current, which sets both the CG's input conductance (gm+gmb+gds)/(1+gds R_lp) and
* lp's load (design notes)
XMCG lp vcg rf_in vss sg13_lv_nmos w=207u l=0.18u ng=30
* MCGR: 3 fingers of MCG (1/10), 150 uA from MP2: same current density
XMCGR vcg vcg xr vss sg13_lv_nmos w=20.7u l=0.18u ng=3
* RXR: 1.50 kohm (rppd w 2 um: 128.9 ohm/um + 35 ohm ends, l 11.36 um); 150 uA -> 0.23 V
* (rf_in 0.27 V at tt with the mirrors; 0.16 V at ss_cold, 0.38 V at ff_hot)
XRXR xr vss vss rppd w=2u l=11.36u
* CDCG: CG gate to AC ground, 3.3 pF (cap_cmim 46.9 x 46.9 um); Cgs(MCG)/CDCG ~ 4 %
XCDCG vcg vss cap_cmim w=46.9u l=46.9u
* RCG: CG load, 650 ohm (rppd w 8 um: 32.4 ohm/um + 8.8 ohm ends, l 19.78 um)
XRCG vddh lp vss rppd w=8u l=19.78u

* ---- input current sink ----
* MSK: L 0.26 um, 230 um (30 fingers of 7.67 um), 1.5 mA: ID/W 6.5 uA/um,
* gmid nmos L=0.26 gm/ID=14: VGS ~0.39 V, Vdsat ~0.1 V < VDS = rf_in (0.16-0.38 V);
* gds 1.3 mS at tt, the only input conductance besides the CG's and RB's
XMSK rf_in i_cg vss vss sg13_lv_nmos w=230u l=0.26u ng=30
* MSKR: one finger of MSK (1/30), diode on i_cg, 50 uA
XMSKR i_cg i_cg vss vss sg13_lv_nmos w=7.67u l=0.26u ng=1
* CDSK: sink gate to AC ground against MSK's Cgd (~80 fF) from rf_in, 2.0 pF (cap_cmim
* 36.5 x 36.5 um); 50 uA slews it in 16 ns (4 pF slowed the enable, design notes)
XCDSK i_cg vss cap_cmim w=36.5u l=36.5u
* MSKC: three fingers of MSK (150 uA) into the PMOS diode MPD
XMSKC vpd i_cg vss vss sg13_lv_nmos w=23u l=0.26u ng=3
* MPD/MP2: PMOS 1:1, L 0.26 um, 20 um (4 fingers of 5 um), 150 uA: ID/W 7.5 uA/um,
* gmid pmos L=0.26 gm/ID=8
XMPD vpd vpd vddh vddh sg13_lv_pmos w=20u l=0.26u ng=4
XMP2 vcg vpd vddh vddh sg13_lv_pmos w=20u l=0.26u ng=4
* bleeders, same fingers as MPD: MPB 20 fingers (5 x 150 uA), MPBS 24 fingers (6 x 150 uA)
XMPB lp vpd vddh vddh sg13_lv_pmos w=100u l=0.26u ng=20
XMPBS ln vpd vddh vddh sg13_lv_pmos w=120u l=0.26u ng=24

* ---- common source ----
* MCS: L 0.18 um (gm/gds ~1.5x that of 0.13 um at VDS ~0.5 V), 130 um (32 fingers of
* 4.06 um), 1.6 mA: ID/W 12 uA/um, about gm/ID 12 (gmid nmos L=0.13 gm/ID=12, ID/W
* scaled by 0.13/0.18): gm ~ 19 mS
XMCS ln vgs vss vss sg13_lv_nmos w=130u l=0.18u ng=32
* MCSR: one finger of MCS (1/32), 50 uA: same current density
XMCSR i_cs i_cs vss vss sg13_lv_nmos w=4.0625u l=0.18u ng=1
* CDCS: the diode node to AC ground, so RB x CC is the CS gate's time constant; 1.0 pF
* (cap_cmim 25.8 x 25.8 um)
XCDCS i_cs vss cap_cmim w=25.8u l=25.8u
* RB: 1.5 kohm (rppd w 1 um: 256.9 ohm/um + 70 ohm ends, l 5.57 um); shunts rf_in by ~0.5 mS
XRB i_cs vgs vss rppd w=1u l=5.57u
* CC: 3.0 pF (cap_cmim 44.7 x 44.7 um), ~6x the CS gate (Cgg ~0.25 pF + Miller ~0.25 pF):
* divider ~0.86 at 315 MHz; PLUS (top plate) on the high-impedance gate, MINUS on rf_in
XCC vgs rf_in cap_cmim w=44.7u l=44.7u
* RCS: CS load, 950 ohm (rppd w 8 um, l 29.03 um); sets ln's gain equal to lp's
XRCS vddh ln vss rppd w=8u l=29.03u

* ---- wire loads (estimated) ----
Cw_lp lp vss 15f ; ~100 um Metal2 to the taps' coupling capacitors at 0.15 fF/um
Cw_ln ln vss 15f ; ~100 um Metal2 to the taps' coupling capacitors at 0.15 fF/um
Cw_rf rf_in vss 6f ; ~40 um Metal3 from the pad to MCG, MSK and CC at 0.15 fF/um
.ends lna
