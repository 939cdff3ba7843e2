* top, written for the wire-load test in the form of Magic's flat extraction of the macro
* Against its blocks it holds: in-vss 0.4 fF, mid-vss 0.1 fF and 0.1 fF more to xa_n1,
* mid-out 0.3 fF, out-vss 0.8 fF, the damping plate 76 fF to vss and 20 fF to vdd,
* and no more between in and mid than blk_a has.
.subckt top vdd vss in out
X0 mid in vss vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.13u pre_layout=0
X1 out mid vss vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.13u pre_layout=0
X2 vdd dmp cap_cmim w=10u l=10u
X3 dmp vss vss rsil w=2u l=4u
Cw0 in vss 1.4e-15
Cw1 mid vss 2.6e-15
Cw2 in mid 5e-16
Cw3 xa_n1 vss 3e-15
Cw4 mid xa_n1 3.5e-16
Cw5 mid out 3e-16
Cw6 out vss 1.8e-15
Cw7 dmp vss 7.6e-14
Cw8 dmp vdd 2e-14
.ends
