* Headroom parser case
.subckt tia_core vdd vss in ins vo
XM5 in g5 vo vss sg13_lv_nmos w=100u l=0.2u ng=8
XM1 g5 ins vss vss
+ sg13_lv_nmos w=48u l=0.2u ng=4
XRB vdd g5 vss rppd w=4u l=11.9u b=0 m=1
.ends tia_core

.subckt bias vdd vss vbl nb1
XMB3 vbl nb1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMB3B vbl nb1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
.ends bias
