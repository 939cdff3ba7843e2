* fingers, extracted
.subckt fingers vdd vss a b g
X0 a g vss vss sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=1u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=4u l=1u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=1u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=1u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=2u l=1u pre_layout=0
X5 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=1u l=0.13u pre_layout=0
X6 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=1u l=0.13u pre_layout=0
X7 a b vss rhigh l=15u w=0.5u
Cw0 a vss 1.5e-15
.ends fingers
