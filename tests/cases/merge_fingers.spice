* merge_fingers case: a 4-finger switch (S D S D S, drain and source swapped on
* alternate fingers), a 2-finger PMOS, a lone NMOS with another gate, one finger of
* another width on the same nets (kept apart), a capacitor and a cap_cmim
.subckt core vdd vss g1 g2 a b
X0 a g1 b vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X1 b g1 a vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X2 a g1 b vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X3 b g1 a vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X4 vdd g2 a vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5 a g2 vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 a g2 b vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=0.13u pre_layout=0
X7 a g1 b vss sg13_lv_nmos ad=0.3p pd=2.2u as=0.3p ps=2.2u
+ w=1.5u l=0.13u pre_layout=0
X8 a b cap_cmim w=28.9u l=28.9u
Cw0 a vss 1.5e-15
.ends core
