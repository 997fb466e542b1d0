* bias: constant-gm beta-multiplier reference on rppd, current-mode start-up,
* power-down, and four 4-bit trimmed branch currents.
*
* Reference: MN1 (diode) and MN2 (4x MN1, rppd RS in its source), 1:1 PMOS mirror
* MP1/MP2.  Loop condition VGS1(I) = VGS2(I) + I*RS gives gm1 ~ k/RS, so gm x rppd
* products downstream hold over process and temperature.  IREF = 24.7 uA per core
* branch at tt (15.1 uA ss_cold, 24.4 ss_hot, 23.6 ff_cold, 36.8 ff_hot).  Every mirror is built from one unit finger:
*   PMOS unit: w 0.5 um, l 1 um, 0.625 uA (ID/W 1.25 uA/um, gmid pmos L=1.0 gm/ID=11)
*   NMOS unit: w 0.25 um, l 4 um, 0.625 uA (ID/W 2.5 uA/um at L 4 um: gm/ID 7.6 at tt,
*              moderate inversion; the first units, w 0.5 l 2 um at gm/ID ~14, let
*              DIBL make the outputs 4-10 % high: design notes)
* so IREF = 40 units and each output's nominal 50 uA = 80 units: a fixed 72-unit
* leg (90 %) plus binary legs of 8, 4, 2, 1 units (10, 5, 2.5, 1.25 % of the
* branch).  Code 1000 = 72 + 8 = 80 units = 50 uA nominal; 0000 = 45 uA, 1111 =
* 54.4 uA; one LSB = 0.625 uA = 1.25 %.  Trim pins are MSB first, 0/vdd, static.
*
* Outputs: i_cg, i_cs SOURCE 50 uA (PMOS legs, into the LNA's NMOS diodes);
*          i_tu, i_tc SINK 50 uA (NMOS legs, from the taps' PMOS diodes).
*
* Start-up: MPS copies the core current (8 units, 5 uA) into node su against a
* fixed pull-down MNS1/MNS2 (two w 0.15 l 16 um in series, 0.4-1.3 uA over the
* corners).  While the core is off su is low and MPINJ injects into nb; once the
* core carries more than ~1/4 of its final current su rises to vdd (MPS in
* triode) and MPINJ has VSG ~ mV: off.  The sense compares currents, not a gate
* voltage against a fixed threshold, so it clears at ff_hot where VGS is low.
*
* Power-down (bias_en = 0): pb, every PMOS gate -> vdd; nb, nb2, every NMOS gate
* -> vss; the output pins are pulled to the rail that turns the next block's
* diode off (i_cg, i_cs -> vss; i_tu, i_tc -> vdd); su -> vss and the injector's
* series switch MPEN open, so the start-up is quiet.  Supply current in
* power-down is leakage only.
*
.subckt bias vdd vss bias_en trim_cg3 trim_cg2 trim_cg1 trim_cg0 trim_cs3 trim_cs2 trim_cs1 trim_cs0
+ trim_tu3 trim_tu2 trim_tu1 trim_tu0 trim_tc3 trim_tc2 trim_tc1 trim_tc0 i_cg i_cs i_tu i_tc

* ---- core (beta multiplier) ----
* NMOS pair at L = 1 um, 4 um fingers; MN1 16 um carries 25 uA: ID/W 1.56 uA/um,
* gmid nmos L=1.0 gm/ID=16 (weak-moderate inversion, VGS ~0.29 V); K = 4.
xcore nb d2 vss bias_bm
* MSW: MN2's drain switch, open in power-down. There pb is pulled to vdd and nb to vss,
* which left MN2 (64 um at L 1 um) with the full supply across it: 0.88 uA at ff_hot,
* the block's whole share (.op per device). NMOS leaks more per um at long L in this kit
* (ff_hot, VGS 0, VDS 1.32 V: 3.7 / 17 / 23 nA/um at L 0.13 / 0.26 / 1 um), so the
* switch is short: W 10 um, L 0.13 um, 37 nA off at ff_hot (block 0.22 uA in all).
* Running, its gate is at vdd and its drain at pb (0.55-0.86 V); its drop lowers MN2's
* VDS, and so IREF by 1.6-3.8 % over the corners: against the design value -2.7 to
* +0.7 %, was +1.1 to +3.2 % (startup bench)
XMSW pb bias_en d2 vss sg13_lv_nmos w=10u l=0.13u ng=2
* PMOS mirror 1:1, 40 units each (25 uA, gm/ID 11, VSG ~0.50 V at tt)
XMP1 pb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=40
XMP2 nb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=40

* ---- power-down ----
* en_b = not bias_en (min-size inverter)
XMEBP en_b bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMEBN en_b bias_en vss vss sg13_lv_nmos w=0.15u l=0.13u
* gate pulls: 1 um switches, R_on < 3 kohm, leakage nA at ff_hot vs uA currents
XMPDP pb bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPDN nb en_b vss vss sg13_lv_nmos w=1u l=0.13u
XMPDN2 nb2 en_b vss vss sg13_lv_nmos w=1u l=0.13u
* output pulls: turn the LNA's NMOS diodes and the taps' PMOS diodes off
XMPDCG i_cg en_b vss vss sg13_lv_nmos w=1u l=0.13u
XMPDCS i_cs en_b vss vss sg13_lv_nmos w=1u l=0.13u
XMPDTU i_tu bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPDTC i_tc bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* ---- start-up ----
* sense: 8 PMOS units = IREF/5 = 5 uA running, vs 0.4-1.3 uA pull-down: flips at
* ~1/4 of the final core current at the worst corner (ff_cold); cleared, su ~ vdd - 3 mV
XMPS su pb vdd vdd sg13_lv_pmos w=4u l=1u ng=8
XMNS1 su bias_en sm vss sg13_lv_nmos w=0.15u l=16u
XMNS2 sm bias_en vss vss sg13_lv_nmos w=0.15u l=16u
* su held low in power-down so the injector is armed at release
XMNSR su en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
* injector: ~10 uA peak into nb at tt while su is low (two 0.5/0.5 um PMOS in series);
* MPEN opens it in power-down
XMPEN ij en_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XMPINJ nb su ij vdd sg13_lv_pmos w=0.5u l=0.5u

* ---- PMOS -> NMOS: 40 PMOS units into the NMOS diode MN3 (40 NMOS units, 25 uA) ----
* wide-swing cascode: MN3's gate nb2 is taken at the top of its cascode MN3C, and the
* outputs have a cascode each, so MN3 and every output leg sit at the same VDS (~0.2 V);
* without them the legs' DIBL made i_tu/i_tc 4-10 % high (see design notes).
XMPC nb2 pb vdd vdd sg13_lv_pmos w=20u l=1u ng=40
XMN3C nb2 vcn m3 vss sg13_lv_nmos w=5u l=0.5u ng=2
XMN3 m3 nb2 vss vss sg13_lv_nmos w=10u l=4u ng=40
* cascode bias: 8 PMOS units (5 uA) into MNB; vcn = VGS(cascode) + ~0.2 V
XMPB vcn pb vdd vdd sg13_lv_pmos w=4u l=1u ng=8
XMNB vcn vcn vss vss sg13_lv_nmos w=0.4u l=4u
XMPDB vcn en_b vss vss sg13_lv_nmos w=1u l=0.13u

* ---- trim inverters for the PMOS (sourcing) outputs: a PMOS switch is on with its gate low ----
XIG3P tgb3 trim_cg3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIG3N tgb3 trim_cg3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XIG2P tgb2 trim_cg2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIG2N tgb2 trim_cg2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XIG1P tgb1 trim_cg1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIG1N tgb1 trim_cg1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XIG0P tgb0 trim_cg0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIG0N tgb0 trim_cg0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XIS3P tsb3 trim_cs3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIS3N tsb3 trim_cs3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XIS2P tsb2 trim_cs2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIS2N tsb2 trim_cs2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XIS1P tsb1 trim_cs1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIS1N tsb1 trim_cs1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XIS0P tsb0 trim_cs0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIS0N tsb0 trim_cs0 vss vss sg13_lv_nmos w=0.15u l=0.13u

* ---- i_cg: PMOS legs from pb, 72 + 8/4/2/1 units; switch w 1 um l 0.13 um, drop < 15 mV at 5 uA ----
XPcg i_cg pb vdd vdd sg13_lv_pmos w=36u l=1u ng=72
XPcg3 cg3 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=8
XPcg2 cg2 pb vdd vdd sg13_lv_pmos w=2u l=1u ng=4
XPcg1 cg1 pb vdd vdd sg13_lv_pmos w=1u l=1u ng=2
XPcg0 cg0 pb vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
XScg3 i_cg tgb3 cg3 vdd sg13_lv_pmos w=1u l=0.13u
XScg2 i_cg tgb2 cg2 vdd sg13_lv_pmos w=1u l=0.13u
XScg1 i_cg tgb1 cg1 vdd sg13_lv_pmos w=1u l=0.13u
XScg0 i_cg tgb0 cg0 vdd sg13_lv_pmos w=1u l=0.13u
* ---- i_cs: PMOS legs from pb, 72 + 8/4/2/1 units; switch w 1 um l 0.13 um, drop < 15 mV at 5 uA ----
XPcs i_cs pb vdd vdd sg13_lv_pmos w=36u l=1u ng=72
XPcs3 cs3 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=8
XPcs2 cs2 pb vdd vdd sg13_lv_pmos w=2u l=1u ng=4
XPcs1 cs1 pb vdd vdd sg13_lv_pmos w=1u l=1u ng=2
XPcs0 cs0 pb vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
XScs3 i_cs tsb3 cs3 vdd sg13_lv_pmos w=1u l=0.13u
XScs2 i_cs tsb2 cs2 vdd sg13_lv_pmos w=1u l=0.13u
XScs1 i_cs tsb1 cs1 vdd sg13_lv_pmos w=1u l=0.13u
XScs0 i_cs tsb0 cs0 vdd sg13_lv_pmos w=1u l=0.13u
* ---- i_tu: NMOS legs from nb2, 72 + 8/4/2/1 units; switch gate = trim bit (on at vdd), w 1 um l 0.13 um ----
XNtuC i_tu vcn xtu vss sg13_lv_nmos w=10u l=0.5u ng=4
XNtu xtu nb2 vss vss sg13_lv_nmos w=18u l=4u ng=72
XNtu3 tu3 nb2 vss vss sg13_lv_nmos w=2u l=4u ng=8
XNtu2 tu2 nb2 vss vss sg13_lv_nmos w=1u l=4u ng=4
XNtu1 tu1 nb2 vss vss sg13_lv_nmos w=0.5u l=4u ng=2
XNtu0 tu0 nb2 vss vss sg13_lv_nmos w=0.25u l=4u ng=1
XStu3 xtu trim_tu3 tu3 vss sg13_lv_nmos w=1u l=0.13u
XStu2 xtu trim_tu2 tu2 vss sg13_lv_nmos w=1u l=0.13u
XStu1 xtu trim_tu1 tu1 vss sg13_lv_nmos w=1u l=0.13u
XStu0 xtu trim_tu0 tu0 vss sg13_lv_nmos w=1u l=0.13u
* ---- i_tc: NMOS legs from nb2, 72 + 8/4/2/1 units; switch gate = trim bit (on at vdd), w 1 um l 0.13 um ----
XNtcC i_tc vcn xtc vss sg13_lv_nmos w=10u l=0.5u ng=4
XNtc xtc nb2 vss vss sg13_lv_nmos w=18u l=4u ng=72
XNtc3 tc3 nb2 vss vss sg13_lv_nmos w=2u l=4u ng=8
XNtc2 tc2 nb2 vss vss sg13_lv_nmos w=1u l=4u ng=4
XNtc1 tc1 nb2 vss vss sg13_lv_nmos w=0.5u l=4u ng=2
XNtc0 tc0 nb2 vss vss sg13_lv_nmos w=0.25u l=4u ng=1
XStc3 xtc trim_tc3 tc3 vss sg13_lv_nmos w=1u l=0.13u
XStc2 xtc trim_tc2 tc2 vss sg13_lv_nmos w=1u l=0.13u
XStc1 xtc trim_tc1 tc1 vss sg13_lv_nmos w=1u l=0.13u
XStc0 xtc trim_tc0 tc0 vss sg13_lv_nmos w=1u l=0.13u
.ends bias

* Beta-multiplier core, a subcircuit of its own so that the startup bench can solve
* the loop's defining equation on the very same devices (design value of IREF).
* MN1 16 um (4 fingers), MN2 64 um (16 fingers): K = 4, same finger.
* RS: rppd w 1 um l 11.5 um, 3.02 kohm (257 ohm/um + 70 ohm ends); sets IREF = 24.7 uA at tt
* (about nUt ln4 / RS in weak inversion; moderate inversion needs the larger RS).
.subckt bias_bm g d2 vss
XMN1 g g vss vss sg13_lv_nmos w=16u l=1u ng=4
XMN2 d2 g s2 vss sg13_lv_nmos w=64u l=1u ng=16
XRS s2 vss vss rppd w=1u l=11.5u
.ends bias_bm
