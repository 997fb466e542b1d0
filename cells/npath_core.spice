* npath_core: the five-path switch and hold-capacitor array with its phase drivers.
*
* Ten phases ph0..ph9 (each 1/10 of the LO period, non-overlapping) drive six NMOS
* switches each through a two-inverter taper. Per the switch map (architecture,
* "Principle"), phase s connects tap lines A, B, C to three paths, straight (+: ap->bbkp,
* an->bbkn) in even slots and crossed (-: ap->bbkn, an->bbkp) in odd slots. Each path k
* holds its baseband on a floating cap_cmim pair between bbkp and bbkn.
*
* Sizes (tables: docs/tables-gmid.md, switch R_on x W, L=0.13 um):
*  - switch W = 10 um: R_on = 1987 ohm.um / 10 um = 199 ohm at ss_hot (gate 1.08 V, channel
*    at the taps' 0.3 V common mode) against the taps' R_load 400 ohm x 1.1 (rppd wcs):
*    R_on / (R_load + R_on) = 31% at ss_hot (architecture: ~30%, R5); 109 ohm at tt.
*  - hold capacitor: a = T_slot / (2 (R_load + R_on) C) = 0.12 at tt (R6) with
*    R_load + R_on = 509 ohm and T_slot = 333 ps gives C = 2.73 pF differential, of which
*    the two 0.5 pF baseband loads give 0.25 pF; the floating pair gives 2.5 pF
*    (two halves of 1.25 pF, 28.9 um x 28.9 um at 1.5 fF/um^2, plates swapped so that
*    each pin sees one top and one bottom plate). Baseband pole: each path is connected
*    6/10 of the time, 2 R C / 0.6 = 4.6 ns, ~35 MHz.
*  - driver: the gate line of one phase carries six switch gates (6 x 10 um x 1.6 fF/um
*    = 96 fF, gmid nmos L=0.13 Cgg) and ~100 um of wire (15 fF): ~110 fF, driven by an
*    inverter of Wn 15 / Wp 24 um (skewed for a fast fall, see npath_drv) after an input
*    inverter of Wn 3 / Wp 6 um (~14 fF input) that phasegen drives.
*
* Wire loads: none here. The core is drawn (layout/npath_core.py); its extraction
* (capacitance only) carries the tap, gate and baseband wiring.

.subckt npath_drv in out vdd vss
* Input stage: ~14 fF of load on phasegen's output inverter; ~fan-out 4 into the output.
Xi1n mid in vss vss sg13_lv_nmos w=3u l=0.13u ng=2
Xi1p mid in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
* Output stage: ~110 fF of switch gates and wire. Skewed (Wn 15 against Wp 24, not
* 12/24) so that a gate falls faster than the next one rises: with equal edges the
* gates overlapped by ~13 ps at vdd/2 (design notes).
Xi2n out mid vss vss sg13_lv_nmos w=15u l=0.13u ng=6
Xi2p out mid vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
.ends npath_drv

.subckt npath_core vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ap an bp bn cp cn
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n

* Phase drivers: ph(s) -> g(s), non-inverting.
Xd0 ph0 g0 vdd vss npath_drv
Xd1 ph1 g1 vdd vss npath_drv
Xd2 ph2 g2 vdd vss npath_drv
Xd3 ph3 g3 vdd vss npath_drv
Xd4 ph4 g4 vdd vss npath_drv
Xd5 ph5 g5 vdd vss npath_drv
Xd6 ph6 g6 vdd vss npath_drv
Xd7 ph7 g7 vdd vss npath_drv
Xd8 ph8 g8 vdd vss npath_drv
Xd9 ph9 g9 vdd vss npath_drv

* Switches: W = 10 um, four fingers of 2.5 um, L = 0.13 um (see header).
* phase 0: tap A p0+, tap B p4+, tap C p3+
Xs0ap ap g0 bb0p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs0an an g0 bb0n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs0bp bp g0 bb4p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs0bn bn g0 bb4n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs0cp cp g0 bb3p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs0cn cn g0 bb3n vss sg13_lv_nmos w=10u l=0.13u ng=4
* phase 1: tap A p3-, tap B p2-, tap C p1-
Xs1ap ap g1 bb3n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs1an an g1 bb3p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs1bp bp g1 bb2n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs1bn bn g1 bb2p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs1cp cp g1 bb1n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs1cn cn g1 bb1p vss sg13_lv_nmos w=10u l=0.13u ng=4
* phase 2: tap A p1+, tap B p0+, tap C p4+
Xs2ap ap g2 bb1p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs2an an g2 bb1n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs2bp bp g2 bb0p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs2bn bn g2 bb0n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs2cp cp g2 bb4p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs2cn cn g2 bb4n vss sg13_lv_nmos w=10u l=0.13u ng=4
* phase 3: tap A p4-, tap B p3-, tap C p2-
Xs3ap ap g3 bb4n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs3an an g3 bb4p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs3bp bp g3 bb3n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs3bn bn g3 bb3p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs3cp cp g3 bb2n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs3cn cn g3 bb2p vss sg13_lv_nmos w=10u l=0.13u ng=4
* phase 4: tap A p2+, tap B p1+, tap C p0+
Xs4ap ap g4 bb2p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs4an an g4 bb2n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs4bp bp g4 bb1p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs4bn bn g4 bb1n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs4cp cp g4 bb0p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs4cn cn g4 bb0n vss sg13_lv_nmos w=10u l=0.13u ng=4
* phase 5: tap A p0-, tap B p4-, tap C p3-
Xs5ap ap g5 bb0n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs5an an g5 bb0p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs5bp bp g5 bb4n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs5bn bn g5 bb4p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs5cp cp g5 bb3n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs5cn cn g5 bb3p vss sg13_lv_nmos w=10u l=0.13u ng=4
* phase 6: tap A p3+, tap B p2+, tap C p1+
Xs6ap ap g6 bb3p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs6an an g6 bb3n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs6bp bp g6 bb2p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs6bn bn g6 bb2n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs6cp cp g6 bb1p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs6cn cn g6 bb1n vss sg13_lv_nmos w=10u l=0.13u ng=4
* phase 7: tap A p1-, tap B p0-, tap C p4-
Xs7ap ap g7 bb1n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs7an an g7 bb1p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs7bp bp g7 bb0n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs7bn bn g7 bb0p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs7cp cp g7 bb4n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs7cn cn g7 bb4p vss sg13_lv_nmos w=10u l=0.13u ng=4
* phase 8: tap A p4+, tap B p3+, tap C p2+
Xs8ap ap g8 bb4p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs8an an g8 bb4n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs8bp bp g8 bb3p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs8bn bn g8 bb3n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs8cp cp g8 bb2p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs8cn cn g8 bb2n vss sg13_lv_nmos w=10u l=0.13u ng=4
* phase 9: tap A p2-, tap B p1-, tap C p0-
Xs9ap ap g9 bb2n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs9an an g9 bb2p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs9bp bp g9 bb1n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs9bn bn g9 bb1p vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs9cp cp g9 bb0n vss sg13_lv_nmos w=10u l=0.13u ng=4
Xs9cn cn g9 bb0p vss sg13_lv_nmos w=10u l=0.13u ng=4

* Hold capacitors: two 1.25 pF halves per path, plates swapped.
Xc0a bb0p bb0n cap_cmim w=28.9u l=28.9u
Xc0b bb0n bb0p cap_cmim w=28.9u l=28.9u
Xc1a bb1p bb1n cap_cmim w=28.9u l=28.9u
Xc1b bb1n bb1p cap_cmim w=28.9u l=28.9u
Xc2a bb2p bb2n cap_cmim w=28.9u l=28.9u
Xc2b bb2n bb2p cap_cmim w=28.9u l=28.9u
Xc3a bb3p bb3n cap_cmim w=28.9u l=28.9u
Xc3b bb3n bb3p cap_cmim w=28.9u l=28.9u
Xc4a bb4p bb4n cap_cmim w=28.9u l=28.9u
Xc4b bb4n bb4p cap_cmim w=28.9u l=28.9u

.ends npath_core
