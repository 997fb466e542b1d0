* kabir_fold: the IP, its analog level and the sequencer (synthesised from rtl/seq.sv
* to the kit's standard cells, simulated on their transistor netlists).
* Port order: supply, RF, clocks and controls, trims (MSB first), baseband, ready.

.subckt kabir_fold vdd vss rf_in clk5 clk50 rst_n en
+ trim_cg3 trim_cg2 trim_cg1 trim_cg0 trim_cs3 trim_cs2 trim_cs1 trim_cs0
+ trim_tu3 trim_tu2 trim_tu1 trim_tu0 trim_tc3 trim_tc2 trim_tc1 trim_tc0
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n ready
xana vdd vss rf_in clk5 bias_en ring_load clk_en
+ trim_cg3 trim_cg2 trim_cg1 trim_cg0 trim_cs3 trim_cs2 trim_cs1 trim_cs0
+ trim_tu3 trim_tu2 trim_tu1 trim_tu0 trim_tc3 trim_tc2 trim_tc1 trim_tc0
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n kabir_fold_analog
xseq vdd vss clk50 rst_n en bias_en ring_load clk_en ready seq
.ends kabir_fold
