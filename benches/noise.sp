* noise: noise figure, an ESTIMATE from .noise (stretch row)
*
* ngspice has no periodic noise analysis and its devices are silent in transient,
* so the noise figure of this clocked circuit is estimated from small-signal .noise
* of the front end, not measured on the mixing circuit:
*  - the analog level biased and idle (bias_en high, clock gate closed, all switches
*    off, so the taps see their real load), RF from the 50 ohm source through the
*    100 pF block;
*  - output: tap B's differential output. Its output noise density S(f) is taken at
*    the RF frequencies that fold onto IF through the path's effective LO,
*    f_n = n LO + IF for n = 1, 5, 9, 11, 15 (odd n not nulled by the taps; even n
*    cancel differentially);
*  - folding: each is weighted by the effective LO's harmonic weight relative to the
*    fundamental, h_n = |sin(pi n/10)/n (1.618 + 2 cos(72 n deg))| / 0.691, so
*    F = sum_n h_n^2 S(f_n) / (|G(f_1)|^2 4 k T 50 ohm), with G the gain from the
*    source EMF to tap B's output (a DSB figure: the signal and each noise band are
*    taken in one sideband);
*  - left out: the switches' and hold capacitors' own noise, the taps' independent
*    noise combining in power rather than in amplitude, and tap A's and C's lower
*    gain. Figure: nf_db.

* The levels above the leaves (signoff supplies the leaves).
.include cells/kabir_fold_analog.spice

.param flo=300e6 fif=15e6

Vdd vdd 0 {vdd}
Vemf emf 0 DC 0 AC 1
Rsrc emf rfs 50
Cblk rfs rf_in 100p
Vhi thi 0 {vdd}
* Controls: bias on, ring loaded, clock gate closed, clk5 held low through 50 ohm.
Rclk5 0 clk5 50
xana vdd 0 rf_in clk5 thi thi 0
+ thi 0 0 0 thi 0 0 0 thi 0 0 0 thi 0 0 0
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n kabir_fold_analog
Cl0p bb0p 0 0.5p
Cl0n bb0n 0 0.5p
Cl1p bb1p 0 0.5p
Cl1n bb1n 0 0.5p
Cl2p bb2p 0 0.5p
Cl2n bb2n 0 0.5p
Cl3p bb3p 0 0.5p
Cl3n bb3n 0 0.5p
Cl4p bb4p 0 0.5p
Cl4n bb4n 0 0.5p
* Baseband pins: a 1 Gohm path to ground each, beside the next stage's 0.5 pF. With
* every switch off they have no other DC path, and the operating point failed at ss_cold
* with the extracted core (as the block runs did before R21); the 1 Gohm paths add
* ~1e-29 A^2/Hz each at nodes that the off switches isolate from tap B's output.
Rb0p bb0p 0 1G
Rb0n bb0n 0 1G
Rb1p bb1p 0 1G
Rb1n bb1n 0 1G
Rb2p bb2p 0 1G
Rb2n bb2n 0 1G
Rb3p bb3p 0 1G
Rb3n bb3n 0 1G
Rb4p bb4p 0 1G
Rb4n bb4n 0 1G
* Absolute temperature of the run, for 4kTR.
Btk tk 0 V = temper + 273.15

.control
op
let ssrcv = 4*1.380649e-23*(v(tk))*50
set ssrc = "$&ssrcv"
* Running sums are kept in shell variables: each noise analysis makes new plots.
set fsum = 0
set g1sq = 0
foreach n 1 5 9 11 15
  let fn = $n*300e6 + 15e6
  noise v(xana.bp, xana.bn) vemf lin 1 $&fn $&fn

  let son = onoise_spectrum^2
  let sinp = inoise_spectrum^2
  let hn = abs(sin(pi*$n/10)/$n*(1.618 + 2*cos(72*$n*pi/180)))/0.69098
  if $n = 1
    let g = son/sinp
    set g1sq = "$&g"
  end
  let acc = $fsum + hn^2*son
  set fsum = "$&acc"
end
let nf = 10*log10($fsum/($g1sq*$ssrc))
echo "nf_db = $&nf"
.endc
.end
