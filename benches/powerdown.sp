* powerdown: supply current in power-down with both clocks running (R3)
*
* The whole circuit with its sequencer, reset and then held in OFF (en low), while
* clk50 (50 MHz) and clk5 (1.5 GHz) keep running from the bench, and the RF source
* (-30 dBm available, LO+IF) stays connected. The state settles within the first
* 100 ns; idd_ua is the mean supply current over five clk50 periods, 195-295 ns,
* taken from a transient (a failed operating point would leave flops metastable).

* The levels above the leaves (signoff supplies the leaves).
.include cells/kabir_fold_analog.spice
.include cells/kabir_fold.spice

.param flo=300e6 fif=15e6 emf=0.02

* Supply (bench): ramped from 0 over 1 ns, so that the operating point is the
* unpowered circuit (the TSPC rings have no static operating point to solve for).
Vdd vdd 0 PWL(0 0 1n {vdd})

* Sequencer clock 50 MHz, reset, enable held low: 0 to vdd, 200 ps edges, 50 ohm.
Vclk50 clk50_s 0 PULSE(0 {vdd} 3n 200p 200p 9.8n 20n)
Rclk50 clk50_s clk50 50
Vrst rst_s 0 PWL(0 0 4n 0 4.2n {vdd})
Rrst rst_s rst_n 50
Ven en_s 0 0
Ren en_s en 50

* 5 x LO clock: 0 to vdd, 40 ps edges, 50 ohm.
Vclk5 clk5_s 0 PULSE(0 {vdd} 2n 40p 40p {0.5/(5*flo)-40p} {1/(5*flo)})
Rclk5 clk5_s clk5 50

* RF: the LO+IF tone, 50 ohm source, 100 pF board DC block.
Vemf emf 0 SIN(0 {emf} {flo+fif})
Rsrc emf rfs 50
Cblk rfs rf_in 100p

* Trim code 1000 on all four trims.
Vhi thi 0 PWL(0 0 1n {vdd})

xdut vdd 0 rf_in clk5 clk50 rst_n en
+ thi 0 0 0 thi 0 0 0 thi 0 0 0 thi 0 0 0
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n ready kabir_fold

* Next stage: 0.5 pF from each baseband pin to ground.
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
Cready ready 0 10f

.options method=gear reltol=1e-3 klu
.control
save vdd#branch v(ready)
tran 50p 295n 0 50p
meas tran idd_avg avg vdd#branch from=195n to=295n
meas tran ready_max max v(ready) from=195n to=295n
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
echo "ready_max_v = $&ready_max"
.endc
.end
