* two cells and a top: a flop clocked through an inverter, with a supply pair
.subckt inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends inv

.subckt dff Q CLK D VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends dff

.subckt top vdd vss clk d q qn
Xu_inv ck_n clk vdd vss inv
Xu_ff q ck_n d vdd
+ vss dff
Xu_out qn q vdd vss inv
.ends top
