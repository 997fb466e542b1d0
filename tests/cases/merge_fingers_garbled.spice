* merge_fingers case: a device line with a value that is no number
.subckt core vdd vss g1 a b
X0 a g1 b vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5x5u l=0.13u
.ends core
