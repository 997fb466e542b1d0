* test
.subckt bias vdd vss bias_en i_cg
R1 vdd i_cg 10k
.ends
