* startup: bias start-up after a slow supply ramp and after a power-down release
*
* bias, lna, taps in that order (the architecture's instance order), trims tied to
* the rails for code 1000, the bias loaded by the LNA's and taps' mirror inputs; the
* taps' lines by 150 fF each, npath_core's switch drains and wire (the core itself adds
* nothing to a start-up but 60 switches and 20 drivers to simulate).
*
* 0 .. 20 us     vdd ramps 0 -> {vdd}, bias_en high with it (follows the supply)
* 21 us          bias_en falls (200 ps): power-down
* 22 us          bias_en rises (200 ps): release
* Reference current IREF = drain current of MN2 (the core branch that sets pb).
*
* Figures
*  settle_ns     the later of: (ramp) the last time IREF is outside +-5 % of its value
*                at 20.9 us, counted from vdd reaching 95 % (19 us), 0 if earlier;
*                (release) the last time IREF is outside +-5 % of its value at 22.6 us,
*                counted from bias_en crossing vdd/2
*  inj_pct       injector current (MPINJ) at 22.6 us, % of IREF
*  iref_err_pct  IREF at 22.6 us against its design value, %, signed.  The design
*                value is the solution of the loop's defining equation on the same
*                devices: a copy of the core subcircuit bias_bm (MN1, MN2, RS), its
*                gate swept by a bench source, MN2's drain held at the running core's
*                pb, and the non-zero current where I(MN1) = I(MN2) (an ideal 1:1
*                mirror, no injector) is taken.  A start-up that does not let go (R7)
*                or a wrong loop state shows here at any corner, while the constant-gm
*                current itself moves with temperature and rppd by design.
*  iref_ua, iref_design_ua   the two currents
*  pbias_mw      supply power of the bias block alone at 22.6 us (its own supply source)
*
* Observing the injector under signoff: the deck saves the device current
* @n.xb.xmpinj.nsg13_lv_pmos[ids] (the kit's MOS are subcircuits whose model card is
* the N element nsg13_lv_pmos inside; signoff keeps the schematic's device names).
* run.log shows the values it read next to the figures: iinj_na after settling and
* iinj_peak_ua, the injector's peak in the 200 ns after the release (it does inject).

.param vdd=1.2
vdd_b vddb 0 pwl(0 0 20u {vdd})
vdd_a vdda 0 pwl(0 0 20u {vdd})
ven en 0 pwl(0 0 20u {vdd} 21u {vdd} 21.0002u 0 22u 0 22.0002u {vdd})

xb vddb 0 en vddb 0 0 0 vddb 0 0 0 vddb 0 0 0 vddb 0 0 0 i_cg i_cs i_tu i_tc bias
* the LNA's power-down header follows bias_en, as in the analog level
xl vdda 0 rf lp ln i_cg i_cs en lna
xt vdda 0 lp ln i_tu i_tc ap an bp bn cp cn taps
* tap lines: ten switch drains (10 um, L 0.13 um) and ~150 um of wire each, ~150 fF
cap ap 0 150f
can an 0 150f
cbp bp 0 150f
cbn bn 0 150f
ccp cp 0 150f
ccn cn 0 150f
* RF port: 50 ohm source at 0 V through the board's 100 pF DC block
rsrc s1 0 50
cblk s1 rf 100p

* design-value solver: a copy of the core, after the blocks so their mismatch draws
* are unchanged
xrep gr dr 0 bias_bm
vgr gr 0 0.3
vdr dr 0 0.6

.save @n.xb.xcore.xmn2.nsg13_lv_nmos[ids] @n.xb.xmpinj.nsg13_lv_pmos[ids]
.save v(vddb) v(en) v(xb.pb) i(vdd_b) i(vgr) i(vdr)

.control
set num_threads=1
tran 1n 22.6u
let iref = @n.xb.xcore.xmn2.nsg13_lv_nmos[ids]
let iinj = @n.xb.xmpinj.nsg13_lv_pmos[ids]
let vs = v(vddb)
meas tran iramp find iref at=20.9u
meas tran ifin find iref at=22.6u
meas tran ijfin find iinj at=22.6u
let iinja = abs(iinj)
meas tran ijpk max iinja from=22u to=22.2u
meas tran idd find i(vdd_b) at=22.6u
meas tran vdd_end find vs at=22.6u
meas tran vpb find v(xb.pb) at=22.6u
let v95 = 0.95*vdd_end
let v50 = 0.5*vdd_end
meas tran t95 when vs=$&v95 rise=1
meas tran trel when v(en)=$&v50 rise=2
* ramp case: last sample before 20.9 us that lies outside +-5 %
let m1 = time lt 20.9e-6
let o1 = abs(iref - iramp) gt 0.05*abs(iramp)
let tl1 = vecmax(o1*m1*time)
let s_ramp = tl1 - t95
if s_ramp lt 0
  let s_ramp = 0
end
* release case: last sample after the release outside +-5 %
let m2 = time gt trel
let o2 = abs(iref - ifin) gt 0.05*abs(ifin)
let tl2 = vecmax(o2*m2*time)
let s_rel = tl2 - trel
if s_rel lt 0
  let s_rel = 0
end
let settle = 1e9*s_ramp
if s_rel gt s_ramp
  let settle = 1e9*s_rel
end
let ramp_ns = 1e9*s_ramp
let rel_ns = 1e9*s_rel
let inj = 100*abs(ijfin)/abs(ifin)
let iinj_na = 1e9*ijfin
let iinj_pk = 1e6*ijpk
let pb_mw = -1e3*idd*vdd_end
let iref_ua = 1e6*ifin
echo "settle_ns = $&settle"
echo "settle_ramp_ns = $&ramp_ns"
echo "settle_release_ns = $&rel_ns"
echo "inj_pct = $&inj"
echo "iinj_na = $&iinj_na"
echo "iinj_peak_ua = $&iinj_pk"
echo "iref_ua = $&iref_ua"
echo "pbias_mw = $&pb_mw"
set ifinv = $&ifin
* design value: sweep the copy's gate with its MN2 drain at the running pb
alter vdr dc = $&vpb
dc vgr 0.15 0.75 0.0005
let i1 = -i(vgr)
let i2 = -i(vdr)
let dif = i2 - i1
meas dc vgx when dif=0 cross=last
meas dc idsg find i1 at=$&vgx
let idsg_ua = 1e6*idsg
let err = 100*($ifinv - idsg)/idsg
echo "iref_design_ua = $&idsg_ua"
echo "iref_err_pct = $&err"
.endc
.end
