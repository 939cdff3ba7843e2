* blk_b, written for the wire-load test in the form of a Magic extraction
.subckt blk_b vdd vss i o
X0 o i vss vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.13u pre_layout=0
Cw0 i vss 5e-16
Cw1 o vss 1e-15
.ends
