* late_clk5: enable with the 5 x LO clock starting 2 us late (design review R2, R19)
*
* The whole circuit with its sequencer at LO 300 MHz, IF 15 MHz. After reset, en rises
* at 5 ns and the sequencer walks to RUN with no clk5 (the LO still locking): clk5 is
* held low until 2005 ns, then runs (40 ps edges, 50 ohm). The LO+IF tone, -30 dBm
* available from 50 ohm through a 100 pF board DC block, starts 300 ns before clk5.
* The phase generator's clock-enable synchroniser and gate run on clk5, so nothing
* moves until its first edges. kabir.post late_clk5 prints settle_ns, from clk5's
* first rising crossing of vdd/2 to the five-path envelope's last entry into +-1 dB of
* its final value (mean of the last 20 ns), and phase_err_deg over the last whole IF
* period. Rows at ff_hot (the corner at which a dynamic ring state leaks away
* fastest). The run ends 200 ns after clk5 starts, so it measures a settle of up to
* ~180 ns, not up to the row's 300 ns: the settle measured was 8 ns, and 200 ns
* against the 285 ns run before cuts the bench's time by ~30% (CI time:
* docs/ci-time.md).

* The levels above the leaves (signoff supplies the leaves).
.include cells/kabir_fold_analog.spice
.include cells/kabir_fold.spice

.param flo=300e6 fif=15e6 emf=0.02

* Supply (bench): ramped from 0 over 1 ns, so that the operating point is the
* unpowered circuit (the TSPC rings have no static operating point to solve for).
Vdd vdd 0 PWL(0 0 1n {vdd})

* Sequencer clock 50 MHz and controls: 0 to vdd, 200 ps edges, 50 ohm.
Vclk50 clk50_s 0 PULSE(0 {vdd} 3n 200p 200p 9.8n 20n)
Rclk50 clk50_s clk50 50
Vrst rst_s 0 PWL(0 0 4n 0 4.2n {vdd})
Rrst rst_s rst_n 50
Ven en_s 0 PWL(0 0 5n 0 5.2n {vdd})
Ren en_s en 50

* 5 x LO clock: low until 2005 ns (2 us after en), then 0 to vdd, 40 ps edges, 50 ohm.
Vclk5 clk5_s 0 PULSE(0 {vdd} 2005n 40p 40p {0.5/(5*flo)-40p} {1/(5*flo)})
Rclk5 clk5_s clk5 50

* RF: the LO+IF tone from 1705 ns (300 ns before clk5: the front end's coupling and bias
* time constants are <= 10 ns), 50 ohm source, 100 pF board DC block.
Vemf emf 0 SIN(0 {emf} {flo+fif} 1705n)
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

* Gear with reltol 1e-3 as the other whole-circuit benches, but a 1 ns step limit (not
* 50 ps): until the RF tone starts the circuit holds still but for clk50 and the
* sequencer; after, the tone's truncation error and clk5's 40 ps edges set the step,
* as in every whole-circuit transient (design notes, "Transient cost"). Neither figure
* here needs the HRR's accuracy. (CI time: docs/ci-time.md.)
.options method=gear reltol=1e-3 klu
.control
save v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n)
+ v(clk5) v(vdd)
tran 1n 2205n 0 1n
write late_clk5.raw v(bb0p) v(bb0n) v(bb1p) v(bb1n) v(bb2p) v(bb2n) v(bb3p) v(bb3n) v(bb4p) v(bb4n) v(clk5) v(vdd)
.endc
.end
