* kabir_fold_analog: the five analog leaves, wired as the architecture's block diagram.
*
* Instance order is fixed (bias, lna, taps, phasegen, npath_core): the kit draws
* mismatch per instance as the netlist expands, so every deck that instantiates this
* level once sees the same chip for the same seed (architecture, R4).
* Trim pins are static 4-bit codes, MSB first; the benches tie them to the rails
* for the default code 1000.

.subckt kabir_fold_analog vdd vss rf_in clk5 bias_en ring_load clk_en
+ trim_cg3 trim_cg2 trim_cg1 trim_cg0 trim_cs3 trim_cs2 trim_cs1 trim_cs0
+ trim_tu3 trim_tu2 trim_tu1 trim_tu0 trim_tc3 trim_tc2 trim_tc1 trim_tc0
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n
xbias vdd vss bias_en trim_cg3 trim_cg2 trim_cg1 trim_cg0 trim_cs3 trim_cs2 trim_cs1 trim_cs0
+ trim_tu3 trim_tu2 trim_tu1 trim_tu0 trim_tc3 trim_tc2 trim_tc1 trim_tc0 i_cg i_cs i_tu i_tc bias
xlna vdd vss rf_in lp ln i_cg i_cs bias_en lna
xtaps vdd vss lp ln i_tu i_tc ap an bp bn cp cn taps
xpg vdd vss clk5 bias_en ring_load clk_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 phasegen
xcore vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ap an bp bn cp cn
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n npath_core
.ends kabir_fold_analog
