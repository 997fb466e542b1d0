* merge_fingers case: a netlist cut short (no .ends)
.subckt core vdd vss g1 a b
X0 a g1 b vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u
X1 b g1 a vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u
